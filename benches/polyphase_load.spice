* receiver polyphase network behind the LO coupling capacitors, kit R and C
.subckt polyphase_load lo_p lo_n in_p in_n vss
* 2 pF coupling, 36.5 um square MIM at 1.5 fF/um2
xccp lo_p in_p cap_cmim w=36.5u l=36.5u
xccn lo_n in_n cap_cmim w=36.5u l=36.5u

* stage 1, R1 = 400 Ohm and C1 = 220 fF, I+ and Q+ on in_p, I- and Q- on in_n
xr1_0 in_p mid0 vss rppd w=2u l=2.82u
xc1_0 in_p mid1 cap_cmim w=12.06u l=12.06u
xr1_1 in_p mid1 vss rppd w=2u l=2.82u
xc1_1 in_p mid2 cap_cmim w=12.06u l=12.06u
xr1_2 in_n mid2 vss rppd w=2u l=2.82u
xc1_2 in_n mid3 cap_cmim w=12.06u l=12.06u
xr1_3 in_n mid3 vss rppd w=2u l=2.82u
xc1_3 in_n mid0 cap_cmim w=12.06u l=12.06u

* stage 2, R2 = 100 Ohm and C2 = 880 fF
xr2_0 mid0 out0 vss rppd w=4u l=1.27u
xc2_0 mid0 out1 cap_cmim w=24.17u l=24.17u
xr2_1 mid1 out1 vss rppd w=4u l=1.27u
xc2_1 mid1 out2 cap_cmim w=24.17u l=24.17u
xr2_2 mid2 out2 vss rppd w=4u l=1.27u
xc2_2 mid2 out3 cap_cmim w=24.17u l=24.17u
xr2_3 mid3 out3 vss rppd w=4u l=1.27u
xc2_3 mid3 out0 cap_cmim w=24.17u l=24.17u

* mixer inputs, about 50 fF each
xcl_0 out0 vss cap_cmim w=5.72u l=5.72u
xcl_1 out1 vss cap_cmim w=5.72u l=5.72u
xcl_2 out2 vss cap_cmim w=5.72u l=5.72u
xcl_3 out3 vss cap_cmim w=5.72u l=5.72u
.ends
