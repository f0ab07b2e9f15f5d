// figures the sequencer's testbenches derive from melwake_params.svh

localparam real T_SAE_Q_NS = T_SAE_Q_RISE_NS > T_SAE_Q_FALL_NS ? T_SAE_Q_RISE_NS : T_SAE_Q_FALL_NS;
localparam real T_CLK_EN_CLAMP_NS = T_CLK_EN_NS > T_CLK_CLAMP_NS ? T_CLK_EN_NS : T_CLK_CLAMP_NS;

// the latest of the sequencer's outputs after its edge
localparam real T_CLK_SEQ_NS = T_CLK_EN_CLAMP_NS > T_CLK_READY_NS ? T_CLK_EN_CLAMP_NS : T_CLK_READY_NS;

localparam real PERIOD_NS = 4.0;
localparam real READY_ACCESS_NS = T_READY_WLEN_NS + T_WLEN_SAE_NS + T_SAE_Q_NS;
