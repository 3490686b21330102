PYTHON ?= python3
CONFIG := signoff/lna.toml

.PHONY: sim test blocks npn-sweep iip3 inductance-sweep feedback-sweep crossings

# whole sign-off of the configuration, every corner and sample
sim:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m unittest discover -s tests -v

# shortest bench of the base bias, standalone at tt
blocks:
	mkdir -p build/blocks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/blocks/
	cd build/blocks && PDK=ihp-sg13g2 ngspice -b -o base_bias.log ../../benches/blocks/base_bias.sp
	cd build/blocks && PDK=ihp-sg13g2 ngspice -b -o base_bias_loop.log ../../benches/blocks/base_bias_loop.sp
	grep -h -E '^(ic1_ma|iref_ua|psrr_freq_hz|psrr_db|ref_loop_dc_db|ref_loop_max_db|mir_loop_dc_db|mir_unity_hz|mir_phase_margin_deg) = ' build/blocks/base_bias.log build/blocks/base_bias_loop.log

NPN_SWEEP_DIR ?= build/npn_sweep

npn-sweep:
	$(PYTHON) characterise/npn_sweep.py --run-dir $(NPN_SWEEP_DIR) --output characterise/npn_sweep.txt

# two-tone IIP3 of the whole LNA at tt, outside CI
iip3:
	$(PYTHON) characterise/iip3.py --output characterise/iip3.txt

# K and B1 against the Q1 emitter return inductance at ff_hot and -40 C, outside CI
inductance-sweep:
	$(PYTHON) characterise/inductance_sweep.py --output characterise/inductance_sweep.txt

# K, mu, gain and match against the feedback resistor, outside CI
feedback-sweep:
	$(PYTHON) characterise/feedback_sweep.py --output characterise/feedback_sweep.txt

# short benches at the crossings of process, passives, supply and temperature, outside CI
crossings:
	$(PYTHON) characterise/crossings.py --output characterise/crossings.txt
