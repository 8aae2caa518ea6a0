lifsynth model edge jitter of the detector's inputs
* benches/model.sh adds the models, the cells, the divider's mmd_output, the top's
* wire loads on ref_pfd and div (cw_ref, cw_div) and the slopes that edgeslope.sp
* gives at vdd/2 on each node (slope_NAME, V/ns). Each detector input's last stage
* (mmd_output, the reference buffer being a copy of it) drives the detector's
* flip-flop, the logic's clock root or its dummy (a kit buffer) and the wire, as in
* the top. For the four nodes on each path that set the rising edge (the stage's two
* outputs, the flip-flop's clkneg and clkpos) the jitter is the noise voltage of the
* stage that drives the node, with the path's input on a noiseless source where the
* node sits at vdd/2, integrated from 10 kHz until the node's own pole has cut it off,
* over the node's slope. The detector copy is held in reset, which leaves its clock
* inverters as they are. Holding a stage at its threshold gives it its highest gain
* and widest noise bandwidth, so the estimate is high.

.csparam given1={slope_div_outb}
.csparam given2={slope_div_out}
.csparam given3={slope_div_clkneg}
.csparam given4={slope_div_clkpos}
.csparam given5={slope_ref_outb}
.csparam given6={slope_ref_out}
.csparam given7={slope_ref_clkneg}
.csparam given8={slope_ref_clkpos}

vdd vdd 0 {vdd}
ven en 0 {vdd}
venh enh 0 0

vrefhold refh_in 0 dc 0 ac 1
xrefbuf_h refh_in en refh vdd 0 mmd_output
xrefload_h refh_load refh vdd 0 sg13g2_buf_4
cw_refh refh 0 {cw_ref}

vdivhold rqh 0 dc 0 ac 1
xdivout_h rqh en divh vdd 0 mmd_output
xclock_h divh_clock divh vdd 0 sg13g2_buf_4
cw_divh divh 0 {cw_div}

xpfd_h refh divh enh uph uph_b dnh dnh_b vdd 0 pfd

.control
set num_threads=1
setplot const
let miss = 1.2345e30
let slope = vector(8)*0
let sigma = vector(8)*0
let coarse = vector(8)*0 + miss
let half = 0
let vsup = 0
let crossing = 0
let centre = 0
let step = 0
let from = 0
let to = 0
let x = 0
let total = 0
let points = 0
let density = 0
let last = 0
let zooms = 0

* the slopes, V/s
let slope[0] = given1*1e9
let slope[1] = given2*1e9
let slope[2] = given3*1e9
let slope[3] = given4*1e9
let slope[4] = given5*1e9
let slope[5] = given6*1e9
let slope[6] = given7*1e9
let slope[7] = given8*1e9

* self-test of the integration on a known density, 1e-12 V^2/Hz with a pole at
* 1 GHz on the grid of the noise runs, against its closed form
let grid = 1e4*10^(vector(36)/5)
let known = 1e-12/(1 + (grid/1e9)^2)
let weighted = known*grid
let total = 0
let i = 1
while i < 36
  let total = total + (weighted[i - 1] + weighted[i])/2*log(grid[i]/grid[i - 1])
  let i = i + 1
end
let expected = 1e-3*(atan(1e2) - atan(1e-5))
if abs(total/expected - 1) > 0.02
  echo "error: the integration self-test gives $&total, not $&expected"
  quit 1
end

set hnodes = ( xdivout_h.outb divh xpfd_h.xfdn.clkneg xpfd_h.xfdn.clkpos xrefbuf_h.outb refh xpfd_h.xfup.clkneg xpfd_h.xfup.clkpos )
set holds = ( vdivhold vdivhold vdivhold vdivhold vrefhold vrefhold vrefhold vrefhold )
set names = ( div_outb div_out div_clkneg div_clkpos ref_outb ref_out ref_clkneg ref_clkpos )
set devices = ( xdivout_h.xop1.nsg13_lv_pmos xdivout_h.xop2.nsg13_lv_pmos xdivout_h.xon1.nsg13_lv_nmos xdivout_h.xon2.nsg13_lv_nmos xdivout_h.xop3.nsg13_lv_pmos xdivout_h.xon3.nsg13_lv_nmos xpfd_h.xfdn.xp2.nsg13_lv_pmos xpfd_h.xfdn.xn2.nsg13_lv_nmos xpfd_h.xfdn.xp3.nsg13_lv_pmos xpfd_h.xfdn.xn3.nsg13_lv_nmos xrefbuf_h.xop1.nsg13_lv_pmos xrefbuf_h.xop2.nsg13_lv_pmos xrefbuf_h.xon1.nsg13_lv_nmos xrefbuf_h.xon2.nsg13_lv_nmos xrefbuf_h.xop3.nsg13_lv_pmos xrefbuf_h.xon3.nsg13_lv_nmos xpfd_h.xfup.xp2.nsg13_lv_pmos xpfd_h.xfup.xn2.nsg13_lv_nmos xpfd_h.xfup.xp3.nsg13_lv_pmos xpfd_h.xfup.xn3.nsg13_lv_nmos )
set owner = ( 1 1 1 1 2 2 3 3 4 4 5 5 5 5 6 6 7 7 8 8 )

op
let vsup = v(vdd)
let half = vsup/2
destroy all

* noise of each node's own stage, 5 points a decade from 10 kHz to 100 GHz
let k = 0
while k < 8
  let j = k + 1

  * the hold that puts the node at vdd/2: a sweep over the rails in 2 mV steps once
  * for each path
  if k = 0 or k = 4
    dc $holds[$&j] 0 $&vsup 2m
    let m = 0
    while m < 4
      let n = k + m + 1
      meas dc node$&n when v($hnodes[$&n])=$&half
      let coarse[k + m] = node$&n
      let m = m + 1
    end
    destroy all
  end
  let centre = coarse[k]
  if centre > 10
    echo "error: $hnodes[$&j] does not cross vdd/2"
    quit 1
  end

  * then finer sweeps about the crossing until the node holds within 2% of vdd/2
  let step = 2e-3
  let zooms = 0
  let x = miss
  while abs(x - half) > 0.02*vsup
    if zooms >= 4
      echo "error: $hnodes[$&j] holds at $&x, not at vdd/2"
      quit 1
    end
    if zooms > 0
      let from = centre - 3*step
      let to = centre + 3*step
      let step = step/50
      dc $holds[$&j] $&from $&to $&step
      let crossing = miss
      meas dc crossing when v($hnodes[$&j])=$&half
      let centre = crossing
      destroy all
      if centre > 10
        echo "error: $hnodes[$&j] does not cross vdd/2 between $&from and $&to V"
        quit 1
      end
    end
    alter $holds[$&j] dc = $&centre
    op
    let x = v($hnodes[$&j])
    destroy all
    let zooms = zooms + 1
  end

  * the stage's own density, integrated by the trapezoid in ln f of density times f
  noise v($hnodes[$&j]) $holds[$&j] dec 5 1e4 1e11 1
  setplot previous
  let density = frequency*0
  let d = 1
  while d <= 20
    if $owner[$&d] = $&j
      let density = density + onoise_n.$devices[$&d]^2
    end
    let d = d + 1
  end
  let points = length(frequency)
  if points <> 36
    echo "error: the noise sweep of $hnodes[$&j] has $&points points"
    quit 1
  end
  let weighted = density*frequency
  let total = 0
  let i = 1
  while i < points
    let total = total + (weighted[i - 1] + weighted[i])/2*log(frequency[i]/frequency[i - 1])
    let i = i + 1
  end
  let last = weighted[points - 1]*log(10)/5
  let low_density = sqrt(density[0])*1e9
  echo "edge_$names[$&j]_nv_10khz = $&low_density"
  destroy all
  if total <= 0 or last > 0.05*total
    echo "error: $hnodes[$&j] has not fallen off by 100 GHz"
    quit 1
  end
  alter $holds[$&j] dc = 0
  let sigma[k] = sqrt(total)/slope[k]
  let fs = sigma[k]*1e15
  let vr = sqrt(total)*1e3
  echo "edge_$names[$&j]_fs = $&fs"
  echo "edge_$names[$&j]_noise_mv = $&vr"
  let k = k + 1
end

* each input's edge, the four nodes in rms
let div_fs = sqrt(sigma[0]^2 + sigma[1]^2 + sigma[2]^2 + sigma[3]^2)*1e15
let ref_fs = sqrt(sigma[4]^2 + sigma[5]^2 + sigma[6]^2 + sigma[7]^2)*1e15
echo "edge_div_jitter_fs = $&div_fs"
echo "edge_ref_jitter_fs = $&ref_fs"
.endc
.end
