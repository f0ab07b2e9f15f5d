// Test input of the sequencer's testbenches and the model's restart testbench, not figures of one
// run. Most are the model bench's parameters at tt (signoff sim signoff/melwake.toml model --corner
// tt on 3dd5aef, 2026-12-25, doc/model.rst): T_WLEN_SAE_NS is that run's WLEN to wordline plus
// wordline to SAE, T_CLK_CLAMP_NS its wake deck's CLAMP 0.807 ns after its WCLK edge, and the
// falling SAE-to-Q delay and the EN clock-to-output delay repeat the rising and the READY figures.
// T_CUT_A_WLEN_NS and T_CUT_WE_WLEN_NS come from the same command's cut deck and
// T_WRITE_WINDOW_NS from its control deck, on 2808355, 2026-12-25.

localparam real VDD_V = 1.2;
localparam real T_A_WLEN_NS = 1.2715;
localparam real T_WE_WLEN_NS = 1.3223;
localparam real T_READY_WLEN_NS = 1.3013;
localparam real T_WLEN_SAE_NS = 0.7976;
localparam real T_WLEN_WL_NS = 0.2892;
localparam real T_WL_SPLIT_NS = 0.1003;
localparam real T_SAE_Q_RISE_NS = 0.5477;
localparam real T_SAE_Q_FALL_NS = 0.5477;
localparam real T_RAMP_NS = 3.0977;
localparam real T_CLK_EN_NS = 0.3978;
localparam real T_CLK_CLAMP_NS = 0.807;
localparam real T_CLK_READY_NS = 0.3978;
localparam real T_CUT_A_WLEN_NS = 1.9339;
localparam real T_CUT_WE_WLEN_NS = 2.0440;
localparam real T_WRITE_WINDOW_NS = 1.2704;
