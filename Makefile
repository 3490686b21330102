PYTHON ?= python3
CONFIG := signoff/lna.toml

.PHONY: sim test blocks npn-sweep iip3 inductance-sweep feedback-sweep

# whole sign-off of the configuration, every corner and sample
sim:
	signoff run $(CONFIG)

test:
	$(PYTHON) -m unittest discover -s tests -v

# shortest bench of the base bias, standalone at tt
blocks:
	mkdir -p build/blocks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/blocks/
	cd benches/blocks && PDK=ihp-sg13g2 ngspice -b base_bias.sp
	cd benches/blocks && PDK=ihp-sg13g2 ngspice -b base_bias_loop.sp

NPN_SWEEP_DIR ?= build/npn_sweep

npn-sweep:
	$(PYTHON) characterise/npn_sweep.py --run-dir $(NPN_SWEEP_DIR) --output characterise/npn_sweep.txt
