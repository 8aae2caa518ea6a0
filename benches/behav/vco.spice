* behavioural VCO of the settling run, analog part
* fctl is half the oscillator frequency in GHz, for a d_osc that toggles once a VCO
* cycle. The parameters are the names of the oscillator fit.
.subckt behavioural_vco vint vprop fctl vss

* Varactor load as fitted. A kit MIM capacitor would add its own corner spread to a
* value already read at the corner.
cint vint vss {cint_f}
cprop vprop vss {cprop_f}

* gate-bias lag of each control, 1 uA/V into tau x 1 uF/F
blagi vss lagi i = (v(vint, vss) - v(lagi, vss)) * 1e-6
clagi lagi vss {ki_tau_s * 1e-6}
blagp vss lagp i = (v(vprop, vss) - v(lagp, vss)) * 1e-6
clagp lagp vss {kp_tau_s * 1e-6}

* control offsets after the lead-lag
bdi di vss v = ki_hf_ratio * (v(vint, vss) - vint0_v) + (1 - ki_hf_ratio) * (v(lagi, vss) - vint0_v)
bdp dp vss v = kp_hf_ratio * (v(vprop, vss) - vprop0_v) + (1 - kp_hf_ratio) * (v(lagp, vss) - vprop0_v)

bfctl fctl vss v = (f0_hz + ki_hz_per_v * v(di, vss) + kp_hz_per_v * v(dp, vss)
+ + kii_hz_per_v2 * v(di, vss) * v(di, vss) + kpp_hz_per_v2 * v(dp, vss) * v(dp, vss)
+ + kip_hz_per_v2 * v(di, vss) * v(dp, vss)) / 2e9
.ends
