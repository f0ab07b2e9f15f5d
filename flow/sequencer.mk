build/sequencer.v: rtl/sequencer.sv flow/sequencer.tcl
	@mkdir -p build
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	TMPDIR=/tmp yosys -q -l build/sequencer.yosys.log -c flow/sequencer.tcl

build/sequencer.spice: build/sequencer.v melwake/spicenet.py
	python3 -m melwake.spicenet build/sequencer.v build/sequencer.spice
