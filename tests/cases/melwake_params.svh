// Test input of the sequencer's testbench, not figures of the macro. These are round figures near
// the schematic block runs at tt in "Block benches at the corner crossings" (sections Control path,
// Read path, Row decoder, Sense amplifier and output latch, Header) and near READY's delay after its
// WCLK edge in the wake bench at tt. They stand until the model's own bench prints figures at tt.
// T_WL_SPLIT_NS has no run behind it, and the model does not read it.

localparam real VDD_V = 1.2;
localparam real T_A_WLEN_NS = 1.25;
localparam real T_WE_WLEN_NS = 1.35;
localparam real T_READY_WLEN_NS = 1.35;
localparam real T_WLEN_WL_NS = 0.2;
localparam real T_WL_SAE_NS = 0.5;
localparam real T_WL_SPLIT_NS = 0.2;
localparam real T_SAE_Q_NS = 0.45;
localparam real T_RAMP_NS = 3.1;
localparam real T_CLK_SEQ_NS = 0.35;
