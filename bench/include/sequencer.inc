* Co-simulated sequencer driving the controls c_* through the host's source resistance.
* The deck supplies c_reset, c_wide_req and the parameter preset.

* START HOLD: d_cosim posts its outputs 50 ns late and so is all low at the operating point.
* With preset=1 the phase-4 controls are held high through logic until the preset sequencer
* drives them, so the transient starts from the phase-4 operating point.
vstart c_start 0 pwl(0 {preset*vdd} 70n {preset*vdd} 75n 0)

* INPUT BRIDGES
aseq_in [c_reset c_wide_req c_start] [reset_d wide_req_d start_d] seq_adc
.model seq_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* SEQUENCER: the .vvp is compiled into the run folder. An output delay longer than the 50 ns
* maximum step lets d_cosim post every output without cutting back a step that Icarus has
* already run, which it cannot undo.
aseq [reset_d wide_req_d start_d] [hi4_s hi3_s hi2_s hi1_s lo4_s lo3_s lo2_s lo1_s rp4_s rp3_s rp2_s rp1_s rn4_s rn3_s rn2_s rn1_s chop_s wide_s servo_en_s servo_fast_s valid_s] seq_model
.model seq_model d_cosim simulation="ivlng" sim_args=["seq_channel.vvp"] delay=50n

* START HOLD LOGIC: 1 ps gates, so the held controls switch with the others
ahold_hi4 [hi4_s start_d] hi4_d seq_or
ahold_lo2 [lo2_s start_d] lo2_d seq_or
ahold_rp3 [rp3_s start_d] rp3_d seq_or
ahold_rn1 [rn1_s start_d] rn1_d seq_or
ahold_chop [chop_s start_d] chop_d seq_or
ahold_servo_en [servo_en_s start_d] servo_en_d seq_or
ahold_wide_req [wide_req_d start_d] wide_start_d seq_and
ahold_wide [wide_s wide_start_d] wide_d seq_or
.model seq_or d_or rise_delay=1p fall_delay=1p
.model seq_and d_and rise_delay=1p fall_delay=1p

* OUTPUT BRIDGES: 5 ns edges into the host's 500 ohm
aseq_out [hi4_d hi3_s hi2_s hi1_s lo4_s lo3_s lo2_d lo1_s rp4_s rp3_d rp2_s rp1_s rn4_s rn3_s rn2_s rn1_d chop_d wide_d servo_en_d servo_fast_s valid_s]
+ [c_hi4 c_hi3 c_hi2 c_hi1 c_lo4 c_lo3 c_lo2 c_lo1 c_rp4 c_rp3 c_rp2 c_rp1 c_rn4 c_rn3 c_rn2 c_rn1 c_chop c_wide c_servo_en c_servo_fast valid] seq_dac
.model seq_dac dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
rvalid valid 0 100k
