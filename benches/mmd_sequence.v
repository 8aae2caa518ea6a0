// p sequence for the mmd bench, one value per rising edge of div
`timescale 1ps/1ps

module mmd_sequence(div, p);
   input wire div;
   output reg [4:0] p;

   // Static ratios 8 to 22 are held for two periods each, which also makes the
   // changes a -> a and a -> a+1 among 14 to 22. The walk then makes the other
   // 64 ordered changes among 14 to 22 once each (an Euler path from 22 to 14),
   // and 23 to 31 are held for two periods each. Ratio 8 gets two more periods
   // first, which the check skips as start-up.
   localparam WARMUP = 2;
   localparam WALK_STEPS = 64;
   localparam STEPS = WARMUP + 2 * 15 + WALK_STEPS + 2 * 9;

   reg [4:0] codes [0:STEPS - 1];
   reg [4:0] walk [0:WALK_STEPS - 1];
   integer step, ratio, index;

   initial begin
      walk[0] = 14; walk[1] = 22; walk[2] = 15; walk[3] = 22; walk[4] = 16; walk[5] = 22; walk[6] = 17; walk[7] = 22;
      walk[8] = 18; walk[9] = 14; walk[10] = 21; walk[11] = 14; walk[12] = 20; walk[13] = 14; walk[14] = 19; walk[15] = 14;
      walk[16] = 18; walk[17] = 22; walk[18] = 19; walk[19] = 15; walk[20] = 21; walk[21] = 15; walk[22] = 20; walk[23] = 15;
      walk[24] = 19; walk[25] = 16; walk[26] = 21; walk[27] = 16; walk[28] = 20; walk[29] = 16; walk[30] = 19; walk[31] = 22;
      walk[32] = 20; walk[33] = 17; walk[34] = 21; walk[35] = 17; walk[36] = 14; walk[37] = 17; walk[38] = 20; walk[39] = 18;
      walk[40] = 15; walk[41] = 18; walk[42] = 21; walk[43] = 18; walk[44] = 16; walk[45] = 14; walk[46] = 16; walk[47] = 18;
      walk[48] = 20; walk[49] = 22; walk[50] = 21; walk[51] = 19; walk[52] = 17; walk[53] = 15; walk[54] = 17; walk[55] = 19;
      walk[56] = 21; walk[57] = 20; walk[58] = 19; walk[59] = 18; walk[60] = 17; walk[61] = 16; walk[62] = 15; walk[63] = 14;

      index = 0;
      for (step = 0; step < WARMUP; step = step + 1) begin
         codes[index] = 8; index = index + 1;
      end
      for (ratio = 8; ratio <= 22; ratio = ratio + 1) begin
         codes[index] = ratio; codes[index + 1] = ratio; index = index + 2;
      end
      for (step = 0; step < WALK_STEPS; step = step + 1) begin
         codes[index] = walk[step]; index = index + 1;
      end
      for (ratio = 23; ratio <= 31; ratio = ratio + 1) begin
         codes[index] = ratio; codes[index + 1] = ratio; index = index + 2;
      end

      step = 0;
      p = 8;
   end

   // Past the end the ratio stays at 18, which only pads the record.
   always @(posedge div) begin
      step = step + 1;
      if (step < STEPS)
         p <= codes[step];
      else
         p <= 18;
   end
endmodule
