PYTHON ?= python3
CONFIG := signoff/lna.toml
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: sim test blocks npn-sweep iip3 inductance-sweep feedback-sweep supply-sweep layout magic-drc crossings layout-plot rule-check model plots

# whole sign-off of the configuration, every corner and sample, on the drawn core
sim: build/gds/lna_core.gds
	signoff run $(CONFIG)

test:
	$(PYTHON) -m unittest discover -s tests -v

# shortest benches of the two bias blocks, standalone at tt
blocks:
	mkdir -p build/blocks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/
	cd build/blocks && PDK=ihp-sg13g2 ngspice -b -o base_bias.log ../../benches/blocks/base_bias.sp
	cd build/blocks && PDK=ihp-sg13g2 ngspice -b -o base_bias_loop.log ../../benches/blocks/base_bias_loop.sp
	cd build/blocks && PDK=ihp-sg13g2 ngspice -b -o cascode_bias.log ../../benches/blocks/cascode_bias.sp
	grep -h -E '^(casc_v|a_v|vce_qd_v|supply_casc_1meg|supply_casc_3meg|qd_loop_dc_db|qd_loop_max_db|qd_unity_hz|qd_phase_margin_deg) = ' build/blocks/cascode_bias.log
	grep -h -E '^(ic1_ma|iref_ua|psrr_freq_hz|psrr_db|ref_loop_dc_db|ref_loop_max_db|mir_loop_dc_db|mir_unity_hz|mir_phase_margin_deg) = ' build/blocks/base_bias.log build/blocks/base_bias_loop.log

# each record names the target that wrote it
npn-sweep iip3 inductance-sweep feedback-sweep supply-sweep crossings: export RECORD_COMMAND = make $@

NPN_SWEEP_DIR ?= build/npn_sweep

npn-sweep:
	$(PYTHON) characterise/npn_sweep.py --run-dir $(NPN_SWEEP_DIR) --output characterise/npn_sweep.txt

# two-tone IIP3 of the whole LNA, extracted core at tt, ss_cold and ff_hot, outside CI
iip3:
	$(PYTHON) characterise/iip3.py --output characterise/iip3.txt

# K and B1 against the Q1 emitter return inductance at ff_hot and -40 C, outside CI
inductance-sweep:
	$(PYTHON) characterise/inductance_sweep.py --output characterise/inductance_sweep.txt

# K, mu, gain and match against the feedback resistor, outside CI
feedback-sweep:
	$(PYTHON) characterise/feedback_sweep.py --output characterise/feedback_sweep.txt

# both band states against the supply lead, extracted core at three corners, outside CI
supply-sweep: build/gds/lna_core.gds
	$(PLOT_PYTHON) characterise/supply_sweep.py

# short benches at the crossings of process, passives, supply and temperature, outside CI
crossings:
	$(PYTHON) characterise/crossings.py --output characterise/crossings.txt

# drawn core, KLayout with the kit's PCells
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
LAYOUT_SOURCES := $(filter-out layout/rule_%.py,$(wildcard layout/*.py)) $(wildcard lna/*.spice)

layout: build/gds/lna_core.gds

# the scripts take every size from the block netlists
build/gds/lna_core.gds: $(LAYOUT_SOURCES)
	mkdir -p build/gds
	klayout -zz -r layout/lna_core.py -rd out=$@

# Magic's full DRC of the drawn core on the kit's tech
# The kit's PCells are read with gds readonly, so Magic keeps their layers as drawn. The core is
# checked flat: checked cell by cell, a device cell misses the substrate ties of its parent.
define MAGIC_DRC
gds readonly true
gds read build/gds/lna_core.gds
load lna_core
select top cell
flatten lna_core_flat
load lna_core_flat
select top cell
drc style drc(full)
drc euclidean on
drc check
drc catchup
set total 0
foreach {why boxes} [drc listall why] {
    foreach area $$boxes {
        incr total
        puts [format "rule: %s at (%.3f, %.3f) um" $$why [lindex $$area 0] [lindex $$area 1]]
    }
}
puts "magic drc errors: $$total"
quit -noprompt
endef
export MAGIC_DRC

magic-drc: build/gds/lna_core.gds
	echo "$$MAGIC_DRC" | magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc > build/gds/lna_core.magic-drc.log 2>&1
	$(PYTHON) layout/magic_drc_check.py build/gds/lna_core.magic-drc.log signoff/pending

# the project's own scripts for LU.b and the wide-metal spacing, on the flattened core
RULE_SCRIPTS := layout/rule_lu_b.py layout/rule_wide_metal.py

rule-check: build/gds/lna_core.gds
	status=0; for script in $(RULE_SCRIPTS); do \
	  klayout -zz -r $$script -rd gds=build/gds/lna_core.gds -rd top=lna_core || status=1; \
	done; exit $$status

# the model bench alone at one corner, on the extracted core
CORNER ?= tt

model: build/gds/lna_core.gds
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model/$(CORNER)

# Debian's python3 with python3-matplotlib
PLOT_PYTHON ?= /usr/bin/python3

# datasheet plots of the extracted core at tt, ss_cold and ff_hot, committed in doc/plots, outside CI
plots: build/gds/lna_core.gds
	$(PLOT_PYTHON) characterise/plots.py

# picture of the drawn core, committed as doc/plots/lna_core_layout.png
layout-plot: build/gds/lna_core.gds
	mkdir -p doc/plots
	klayout -zz -r layout/plot.py -rd gds=build/gds/lna_core.gds -rd png=doc/plots/lna_core_layout.png
