// Test input of the sequencer's testbench, typed in from the model bench's parameters at tt
// (signoff sim signoff/melwake.toml model --corner tt on 3dd5aef, 2026-12-25, block decks with the
// extracted column, doc/model.rst). The round figures that stood here before gave the same counts.

localparam real VDD_V = 1.2;
localparam real T_A_WLEN_NS = 1.2715;
localparam real T_WE_WLEN_NS = 1.3223;
localparam real T_READY_WLEN_NS = 1.3013;
localparam real T_WLEN_WL_NS = 0.2892;
localparam real T_WL_SAE_NS = 0.5084;
localparam real T_WL_SPLIT_NS = 0.1003;
localparam real T_SAE_Q_NS = 0.5477;
localparam real T_RAMP_NS = 3.0977;
localparam real T_CLK_SEQ_NS = 0.3978;
