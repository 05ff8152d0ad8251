* Fast window closed and power-down off

* Hold the fast window closed and power-down off from DC levels through the logic's driver cells.
* A bench opens the window or powers down by altering these sources before its analysis.
* A bench whose operating point needs the window open sets fast_on instead, because Newton
* does not reach that point from the closed window's state.
.param fast_on=0
vfast_level fast_level 0 {fast_on*dvdd}
vpd_level pd_level 0 0
xmodes dvdd 0 fast_level pd_level fast pd mode_drive
.include benches/mode_drive.spice

* the mode guard looks for the window closed and power-down off
.control
set fast_node = xdut.fast_shifted
set pd_node = xdut.pd_shifted
set fast_intended = 0
set pd_intended = 0
.endc
