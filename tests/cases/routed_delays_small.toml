# ============================================================================
# routed_delays_small.toml   Routed delays case for the Liberty merge
# ============================================================================

[tt]
liberty = "sky130_fd_sc_hd__tt_025C_1v80.lib"

dlclkp_4   = {rise_ps = 1000.0, fall_ps = 1100.0, rise_slew_ps = 50.0, fall_slew_ps = 40.0}
nand2_4    = {rise_ps = 2000.0, fall_ps = 1500.0, rise_slew_ps = 250.0, fall_slew_ps = 110.0}

[ss_cold]
liberty = "sky130_fd_sc_hd__ss_n40C_1v60.lib"

dlclkp_4   = {rise_ps = 1001.0, fall_ps = 1101.0, rise_slew_ps = 51.0, fall_slew_ps = 41.0}
nand2_4    = {rise_ps = 2001.0, fall_ps = 1501.0, rise_slew_ps = 251.0, fall_slew_ps = 111.0}

[ff_hot]
liberty = "sky130_fd_sc_hd__ff_100C_1v95.lib"

dlclkp_4   = {rise_ps = 1002.0, fall_ps = 1102.0, rise_slew_ps = 52.0, fall_slew_ps = 42.0}
nand2_4    = {rise_ps = 2002.0, fall_ps = 1502.0, rise_slew_ps = 252.0, fall_slew_ps = 112.0}

[ss_hot_low]
liberty = "sky130_fd_sc_hd__ss_100C_1v60.lib"

dlclkp_4   = {rise_ps = 1003.0, fall_ps = 1103.0, rise_slew_ps = 53.0, fall_slew_ps = 43.0}
nand2_4    = {rise_ps = 2003.0, fall_ps = 1503.0, rise_slew_ps = 253.0, fall_slew_ps = 113.0}

[ff_hot_low]
liberty = "sky130_fd_sc_hd__ff_100C_1v65.lib"

dlclkp_4   = {rise_ps = 1004.0, fall_ps = 1104.0, rise_slew_ps = 54.0, fall_slew_ps = 44.0}
nand2_4    = {rise_ps = 2004.0, fall_ps = 1504.0, rise_slew_ps = 254.0, fall_slew_ps = 114.0}

[ff_cold_high]
liberty = "sky130_fd_sc_hd__ff_n40C_1v95.lib"

dlclkp_4   = {rise_ps = 1005.0, fall_ps = 1105.0, rise_slew_ps = 55.0, fall_slew_ps = 45.0}
nand2_4    = {rise_ps = 2005.0, fall_ps = 1505.0, rise_slew_ps = 255.0, fall_slew_ps = 115.0}

[ss_cold_rc_low]
liberty = "sky130_fd_sc_hd__ss_n40C_1v60.lib"

dlclkp_4   = {rise_ps = 1006.0, fall_ps = 1106.0, rise_slew_ps = 56.0, fall_slew_ps = 46.0}
nand2_4    = {rise_ps = 2006.0, fall_ps = 1506.0, rise_slew_ps = 256.0, fall_slew_ps = 116.0}

[ff_hot_rc_high]
liberty = "sky130_fd_sc_hd__ff_100C_1v95.lib"

dlclkp_4   = {rise_ps = 1007.0, fall_ps = 1107.0, rise_slew_ps = 57.0, fall_slew_ps = 47.0}
nand2_4    = {rise_ps = 2007.0, fall_ps = 1507.0, rise_slew_ps = 257.0, fall_slew_ps = 117.0}
