// Trim table test input: entry k at 5900 + 60k MHz.
localparam logic [16*13-1:0] TRIM_FREQ_MHZ = {
  13'd6740, 13'd6680, 13'd6620, 13'd6560, 13'd6500, 13'd6440, 13'd6380, 13'd6320, 13'd6260, 13'd6200, 13'd6140, 13'd6080, 13'd6020, 13'd5960, 13'd5900
};

localparam logic [16*4-1:0] TRIM_RESET_CODE = {
  4'd2, 4'd3, 4'd3, 4'd4, 4'd5, 4'd6, 4'd6, 4'd7, 4'd8, 4'd9, 4'd9, 4'd10, 4'd11, 4'd12, 4'd12, 4'd13
};
