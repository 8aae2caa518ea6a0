lifsynth model edge slopes at the detector's inputs
* benches/model.sh adds the models, the cells, the divider's mmd_output and the top's
* wire loads on ref_pfd and div (cw_ref, cw_div). Each detector input is driven as in
* the loop: the divider's output stage mmd_output, its input from a kit buffer like
* the retimer's, into the detector's flip-flop, the logic's clock root (a kit buffer)
* and the wire, and the reference through a source resistance and two kit buffers
* into a copy of that stage with the same load. The deck prints the slope of the
* first rising detector edge at vdd/2 on the four nodes of each path that set the
* edge: the stage's two outputs and the flip-flop's clkneg and clkpos.


vdd vdd 0 {vdd}
ven en 0 {vdd}

vrefsrc refsrc 0 pulse(0 {vdd} 1n 100p 100p 0.8n 2n)
xrref refsrc refr 0 rppd w=1u l=2u
xbref1 ref_b1 refr vdd 0 sg13g2_buf_4
xbref2 ref_in ref_b1 vdd 0 sg13g2_buf_4
xrefbuf ref_in en ref_pfd vdd 0 mmd_output
xrefload ref_load ref_pfd vdd 0 sg13g2_buf_4
cw_ref ref_pfd 0 {cw_ref}

vdivsrc divsrc 0 pulse(0 {vdd} 1n 100p 100p 0.8n 2n)
xrdiv divsrc divr 0 rppd w=1u l=2u
xbdiv rq divr vdd 0 sg13g2_buf_1
xdivout rq en div vdd 0 mmd_output
xclock div_clock div vdd 0 sg13g2_buf_4
cw_div div 0 {cw_div}

xpfd ref_pfd div en up up_b dn dn_b vdd 0 pfd

.option method=trap
.ic v(xpfd.qup)=0 v(xpfd.qdn)=0

.control
set num_threads=1
setplot const
let miss = 1.2345e30
let vsup = miss
let half = 0
let s = 0

set nodes = ( xdivout.outb div xpfd.xfdn.clkneg xpfd.xfdn.clkpos xrefbuf.outb ref_pfd xpfd.xfup.clkneg xpfd.xfup.clkpos )
set edges = ( fall rise fall rise fall rise fall rise )
set names = ( div_outb div_out div_clkneg div_clkpos ref_outb ref_out ref_clkneg ref_clkpos )

tran 1p 2n 0 2p
meas tran vsup avg v(vdd) from=0.1n to=0.5n
if vsup > 10
  echo "error: no supply"
  quit 1
end
let half = vsup/2
let k = 1
while k <= 8
  let s = miss
  let rate = deriv(v($nodes[$&k]))
  meas tran s find rate when v($nodes[$&k])=$&half $edges[$&k]=1
  if abs(s) > 1e20 or s = 0
    echo "error: no slope at $nodes[$&k]"
    quit 1
  end
  let slope = abs(s)*1e-9
  echo "slope_$names[$&k]_v_per_ns = $&slope"
  let k = k + 1
end
.endc
.end
