### FRAC for the 1842 MHz loop channel
FRAC 11937083 gives 104 MHz x (17 + 11937083/2^24) = 1841.996582 MHz, which is 3418 Hz low and far outside the 3.1 Hz channel error. The value for 1842.0 MHz is round((1842/104 - 17) x 2^24) = 11937634, which lands 2.86 Hz low. The testbench now prints this arithmetic and checks the 3.1 Hz bound, and rtl/rtl.mk uses 11937634 for the record and the d_cosim library.

### Icarus sensitivity warning on part selects
Icarus 13 reported "constant selects in always_* processes are not fully supported" for the carry bits taken from the adder sums in always_comb. The adders and the noise cancellation were rewritten as continuous assignments, which Icarus and Verilator both accept without warnings.

### Reset value read as x at time 0
The first testbench check read y and p as x, because reset_n was declared low at time 0 and the asynchronous reset never saw a falling edge. The testbench now starts with reset_n high and pulls it low after 1 ns. The smoke deck does the same with a short high pulse on reset_n, since the Verilated model also needs the edge.

### Verilator rejected -G values on sized parameters
vlnggen stopped with WIDTHTRUNC because -GINT_RATIO=17 arrives as a 32-bit constant and the parameters were declared logic [4:0] and logic [23:0]. The wrapper parameters are now int unsigned and are cast where they enter lifsynth_mash.

### vlnggen wrote a hidden ".so"
vlnggen takes the library name from the first source that ends in ".v". With only .sv sources the name came out empty, so the library was written as build/cosim/.so, and ngspice still exited with status 0. The make rule now deletes any old library, checks that .so exists after the build and renames it to lifsynth_mash_cosim.so.

### Denormals in wrdata output compared as strings
The first cosim check found p stuck at 17. ngspice writes values such as 7.97e-311 on the settled div node, mawk does not take them as numbers and compared them as strings, so every sample looked like a div edge. The check script now adds 0 to every field before comparing.
