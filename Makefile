CELLS := bias_gen bias_amp_hi bias_amp_lo gap_hold spin_matrix rfb preamp offset_servo
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
CONFIG := signoff/ladvane.toml

SIM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
OSDI := build/osdi/hall_quad.osdi
DRAWN := preamp spin_matrix rfb
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists osdi layout merged channel crossings png sweep plots test clean

all: netlists osdi layout merged channel

netlists: $(SIM_NETLISTS) $(LVS_NETLISTS)

osdi: $(OSDI)

# xschem exits 0 on some failures, so each rule checks for its netlist
build/xschem/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

build/lvs/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set lvs_netlist 1; set lvs_ignore 1; set top_is_subckt 1; set undo_type memory' -o $(@D) -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt $* ' $@

# each script draws its cell and the generated devices under build/layout
layout: $(foreach cell,$(DRAWN),$(if $(wildcard layout/$(cell).tcl),build/layout/$(cell).mag))

build/layout/%.mag: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >$*.log 2>&1
	@test -s $@ || { tail -20 $(@D)/$*.log; exit 1; }

# Magic's extraction with each device's parallel fingers joined, for the channel benches
build/merged/%.spice: build/layout/%.mag build/lvs/%.spice scripts/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/readout_core.toml $*
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@

merged: $(DRAWN:%=build/merged/%.spice)

$(OSDI): model/hall_quad.va
	@mkdir -p $(@D)
	openvaf $< -o $@

clean:
	rm -rf build

# LAYOUT PICTURE: needs the klayout module of $(PYTHON_EXE)
png: layout
	$(PYTHON_EXE) scripts/layout_png.py doc/drawn_core.png $(DRAWN:%=build/layout/%.gds)

# CROSSED CORNERS: the short benches at every corner of crossings/, outside CI
CROSSING_BENCHES := zin loops switches startup servo
CROSSING_CORNERS := tt,slow_cold,fast_hot,ff_hot_lowv,ff_hot_lowv_rhigh,ss_hot_lowv,ss_cold_rlow,ff_cold_highv,sf_cold_lowv,fs_cold_lowv,sf_hot_lowv,fs_hot_lowv

build/margins/probes.inc: scripts/margin_probes.py spice/ladvane.spice spice/readout_core.spice $(SIM_NETLISTS)
	@mkdir -p $(@D)
	python3 scripts/margin_probes.py ladvane xdut $@ spice/ladvane.spice spice/readout_core.spice $(SIM_NETLISTS)

# margins probe devices by name, which only the schematics keep
crossings: netlists osdi layout merged build/margins/probes.inc
	signoff sim crossings/ladvane_crossings.toml $(CROSSING_BENCHES) \
	  --corner $(CROSSING_CORNERS) -j $(shell nproc) --out build/crossings > build/crossings.log
	signoff sim crossings/ladvane_crossings.toml margins --schematic \
	  --corner $(CROSSING_CORNERS) -j $(shell nproc) --out build/crossings_margins > build/crossings_margins.log
	grep -e '^row' -e '^Not' build/crossings.log build/crossings_margins.log
	grep -H 'worst device' build/crossings_margins/spec/margins/*/run.log

# FIELD SWEEP: every point through the plate and the real-number model, outside CI
# SWEEP_PARAMS=FILE replaces the model's typical-corner defaults
sweep: osdi
	python3 scripts/sweep.py --jobs 2 --out build/sweep $(if $(SWEEP_PARAMS),--params $(SWEEP_PARAMS))

# DATASHEET PLOTS: from the spec folder of a whole signoff run and the full sweep (needs matplotlib)
plots:
	python3 scripts/datasheet_plots.py build/signoff/ladvane/spec build/sweep/sweep.csv doc

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

channel: netlists osdi
	signoff sim $(CONFIG) spin --corner tt

test: netlists osdi layout merged
	python3 -m pytest -q tests
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status
