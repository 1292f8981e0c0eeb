// ----------------------------------------------------------------------------
// model_ctrl_short.sv  constants with SEARCH_COUNT left out
// ----------------------------------------------------------------------------
module model_ctrl;
  localparam int unsigned BIAS_WAIT     = 256;
  localparam int unsigned SEARCH_SETTLE = 32;
  localparam int unsigned WINDOW_COUNT  = 1024;
  localparam int unsigned CAL_DWELL     = 8;
  localparam int unsigned CMP_SYNC      = 2;
  localparam int unsigned CAL_PAIRS     = 8;
  localparam int unsigned CLOSE_WAIT    = 160;
  localparam int unsigned LOCK_CLEAN    = 128;
  localparam int unsigned LOCK_COUNT    = 512;
  localparam int unsigned DAC_START     = 6'd48;
  localparam logic [31:0] PUMP_TABLE_RESET = 32'hFEDC_BA98;
endmodule
