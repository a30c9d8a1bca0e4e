Ladvane input-referred noise floor in the chopped band, .noise estimate of static phase 1

.include bench/include/channel.inc
.include bench/include/static_controls.inc

.model quad hall_quad offset_mt=10 rc1=1.5 rc2=0.75 rc3=2.25 rc4=0.75
* the field source is the noise input: 1 V per tesla, so inoise reads in T/rtHz
vbz bz 0 0 ac 1
vwide c_wide 0 {vdd}
vservo c_servo_en 0 {vdd}

.control
set num_threads=1

* each noise run leaves a spectrum plot with every device's share and a totals plot:
* noise1 and noise2 for the 25 mT range, noise3 and noise4 for the 5 mT range
set filetype = ascii
noise v(outp,outn) vbz lin 3 19k 21k 1
alter vwide dc = 0
noise v(outp,outn) vbz lin 3 19k 21k 1
setplot noise1
write noise_r25.raw
setplot noise3
write noise_r5.raw
let floor_r25 = noise1.inoise_spectrum[1] * 1e9
let floor_r5 = noise3.inoise_spectrum[1] * 1e9
let floor = floor_r25
if floor_r5 > floor_r25
  let floor = floor_r5
end
echo "floor_nt_r25 = $&floor_r25"
echo "floor_nt_r5 = $&floor_r5"
echo "floor_nt = $&floor"
.endc

.end
