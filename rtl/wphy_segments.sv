// Select codes of the 16 segments of one lane, both sides.
module wphy_segments
  import wphy_pkg::*;
(
  input  mode_e             mode,
  input  logic              park,
  input  logic [1:0]        pre,
  input  logic [2:0]        post,
  input  logic signed [3:0] offset,
  output logic [32*3-1:0]   sel      // side P of segment s at [s*3 +: 3], side N at [(16+s)*3 +: 3]
);

  sel_e side_p [16];
  sel_e side_n [16];

  logic [2:0] pre_used;
  logic [3:0] post_used;
  logic [2:0] active;                // offset segments driven to a level
  logic       positive;

  always_comb begin
    pre_used  = {1'b0, pre};
    post_used = {1'b0, post};
    active    = 3'd0;
    positive  = (offset > 0);

    unique case (mode)
      ModeMargin: begin
        if (pre > 2'd2) pre_used = 3'd2;
        if (post > 3'd5) post_used = 4'd5;
        if (offset > 4'sd4) begin
          active = 3'd4;
        end else if (offset < -4'sd4) begin
          active = 3'd4;
        end else if (offset < 4'sd0) begin
          active = 3'(-offset);
        end else begin
          active = 3'(offset);
        end
      end
      ModeShort: post_used = 4'd0;
      default: ;
    endcase

    for (int s = 0; s < 16; s++) begin
      side_p[s] = SelPark;
      side_n[s] = SelPark;

      unique case (mode)
        // LONG: PRE FROM SEGMENT 0, POST DOWN FROM SEGMENT 15
        ModeLong: begin
          if (s < int'(pre_used)) begin
            side_p[s] = SelPre;
          end else if (s >= 16 - int'(post_used)) begin
            side_p[s] = SelPost;
          end else begin
            side_p[s] = SelMain;
          end
          side_n[s] = side_p[s];
        end

        // SHORT: EIGHT SEGMENTS, NO POST
        ModeShort: begin
          if (s < int'(pre_used)) begin
            side_p[s] = SelPre;
          end else if (s < 8) begin
            side_p[s] = SelMain;
          end
          side_n[s] = side_p[s];
        end

        // MARGIN: DATA SET 0 TO 11, OFFSET SET 12 TO 15
        // Active offset segments come first, then pairs held high and low. At an odd code the last segment has
        // no partner and sends main with the data set, so impedance and common mode stay put.
        ModeMargin: begin
          if (s < int'(pre_used)) begin
            side_p[s] = SelPre;
            side_n[s] = SelPre;
          end else if (s >= 12 - int'(post_used) && s < 12) begin
            side_p[s] = SelPost;
            side_n[s] = SelPost;
          end else if (s < 12) begin
            side_p[s] = SelMain;
            side_n[s] = SelMain;
          end else if (s - 12 < int'(active) && positive) begin
            side_p[s] = SelHigh;
            side_n[s] = SelLow;
          end else if (s - 12 < int'(active)) begin
            side_p[s] = SelLow;
            side_n[s] = SelHigh;
          end else if (s == 15 && active[0]) begin
            side_p[s] = SelMain;
            side_n[s] = SelMain;
          end else if (((s - 12 - int'(active)) % 2) == 0) begin
            side_p[s] = SelHigh;
            side_n[s] = SelHigh;
          end else begin
            side_p[s] = SelLow;
            side_n[s] = SelLow;
          end
        end

        default: ;
      endcase

      if (park) begin
        side_p[s] = SelPark;
        side_n[s] = SelPark;
      end
    end
  end

  for (genvar s = 0; s < 16; s++) begin : g_segment
    assign sel[s*3 +: 3]      = side_p[s];
    assign sel[(16+s)*3 +: 3] = side_n[s];
  end

endmodule
