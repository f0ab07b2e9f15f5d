build/sequencer.v: rtl/sequencer.sv flow/sequencer.ys
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/sequencer.yosys.log -s flow/sequencer.ys

build/sequencer.spice: build/sequencer.v melwake/spicenet.py
	python3 -m melwake.spicenet build/sequencer.v build/sequencer.spice
