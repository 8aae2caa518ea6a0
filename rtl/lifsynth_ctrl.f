rtl/lifsynth_sync.sv
rtl/lifsynth_gray_counter.sv
rtl/lifsynth_mash.sv
rtl/lifsynth_div_domain.sv
rtl/lifsynth_lock_detect.sv
rtl/lifsynth_band_search.sv
rtl/lifsynth_log2.sv
rtl/lifsynth_trim.sv
rtl/lifsynth_ctrl.sv
