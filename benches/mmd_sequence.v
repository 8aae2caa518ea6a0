// p sequence for the mmd bench, one value per rising edge of div
`timescale 1ps/1ps

module mmd_sequence(div, p);
   input wire div;
   output reg [4:0] p;

   // Every static ratio 8 to 31 is held for three periods, then the walk makes
   // every ordered change among 14 to 22 (a -> a included) once. Ratio 8 gets
   // two more periods first, which the check skips as start-up.
   localparam WARMUP = 2;
   localparam STATIC_HOLD = 3;
   localparam STATIC_STEPS = 24 * STATIC_HOLD;
   localparam WALK_STEPS = 82;

   reg [4:0] walk [0:WALK_STEPS - 1];
   integer step;

   initial begin
      walk[0] = 14; walk[1] = 22; walk[2] = 22; walk[3] = 21; walk[4] = 22; walk[5] = 20; walk[6] = 22; walk[7] = 19; walk[8] = 22; walk[9] = 18;
      walk[10] = 22; walk[11] = 17; walk[12] = 22; walk[13] = 16; walk[14] = 22; walk[15] = 15; walk[16] = 22; walk[17] = 14; walk[18] = 21; walk[19] = 21;
      walk[20] = 20; walk[21] = 21; walk[22] = 19; walk[23] = 21; walk[24] = 18; walk[25] = 21; walk[26] = 17; walk[27] = 21; walk[28] = 16; walk[29] = 21;
      walk[30] = 15; walk[31] = 21; walk[32] = 14; walk[33] = 20; walk[34] = 20; walk[35] = 19; walk[36] = 20; walk[37] = 18; walk[38] = 20; walk[39] = 17;
      walk[40] = 20; walk[41] = 16; walk[42] = 20; walk[43] = 15; walk[44] = 20; walk[45] = 14; walk[46] = 19; walk[47] = 19; walk[48] = 18; walk[49] = 19;
      walk[50] = 17; walk[51] = 19; walk[52] = 16; walk[53] = 19; walk[54] = 15; walk[55] = 19; walk[56] = 14; walk[57] = 18; walk[58] = 18; walk[59] = 17;
      walk[60] = 18; walk[61] = 16; walk[62] = 18; walk[63] = 15; walk[64] = 18; walk[65] = 14; walk[66] = 17; walk[67] = 17; walk[68] = 16; walk[69] = 17;
      walk[70] = 15; walk[71] = 17; walk[72] = 14; walk[73] = 16; walk[74] = 16; walk[75] = 15; walk[76] = 16; walk[77] = 14; walk[78] = 15; walk[79] = 15;
      walk[80] = 14; walk[81] = 14;
      step = 0;
      p = 8;
   end

   always @(posedge div) begin
      step = step + 1;
      if (step < WARMUP)
         p <= 8;
      else if (step < WARMUP + STATIC_STEPS)
         p <= 8 + (step - WARMUP) / STATIC_HOLD;
      else if (step < WARMUP + STATIC_STEPS + WALK_STEPS)
         p <= walk[step - WARMUP - STATIC_STEPS];
      else
         p <= 18;
   end
endmodule
