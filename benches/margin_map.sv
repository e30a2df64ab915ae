`timescale 1ns/1ps
// Prints the margin-mode select codes of one lane's 16 segments for offset codes -4 to +4.
module margin_map;
  import wphy_pkg::*;

  mode_e             mode;
  logic [1:0]        pre;
  logic [2:0]        post;
  logic signed [3:0] offset;
  logic [32*3-1:0]   sel;

  wphy_segments segments (
    .mode   (mode),
    .park   (1'b0),
    .pre    (pre),
    .post   (post),
    .offset (offset),
    .sel    (sel)
  );

  integer            pre_tap;
  integer            post_tap;
  logic [2:0]        select;
  string             row;

  initial begin
    if (!$value$plusargs("pre=%d", pre_tap)) pre_tap = 0;
    if (!$value$plusargs("post=%d", post_tap)) post_tap = 0;
    mode = ModeMargin;
    pre  = 2'(pre_tap);
    post = 3'(post_tap);

    // TABLE: ONE ROW A CODE, SIDE P OF SEGMENTS 0 TO 15, THEN SIDE N
    row = "code";
    for (int s = 0; s < 16; s++) row = {row, $sformatf(" p%0d", s)};
    for (int s = 0; s < 16; s++) row = {row, $sformatf(" n%0d", s)};
    $display("%s", row);

    for (int code = -4; code <= 4; code++) begin
      offset = 4'(code);
      #1;
      row = $sformatf("%0d", code);
      for (int side = 0; side < 32; side++) begin
        // Icarus 13 read sel[side*3 +: 3] as unknown inside this loop, so the code is shifted down instead.
        select = 3'(sel >> (3 * side));
        if ($isunknown(select)) begin
          $display("margin_map: select code of side %0d is unknown at offset %0d", side, code);
          $fatal(1);
        end
        row = {row, $sformatf(" %0d", select)};
      end
      $display("%s", row);
    end
    $finish;
  end
endmodule
