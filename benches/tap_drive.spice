* Tap drivers of the control logic
.subckt tap_drive dvdd vss in1 in2 in3 in4 in5 in6 in7 tap1 tap2 tap3 tap4 tap5 tap6 tap7

* drive each level shifter as the logic's output buffers do, over a 300 um route
xdrive1 tap1 in1 dvdd vss sg13g2_buf_1
xdrive2 tap2 in2 dvdd vss sg13g2_buf_1
xdrive3 tap3 in3 dvdd vss sg13g2_buf_1
xdrive4 tap4 in4 dvdd vss sg13g2_buf_1
xdrive5 tap5 in5 dvdd vss sg13g2_buf_1
xdrive6 tap6 in6 dvdd vss sg13g2_buf_1
xdrive7 tap7 in7 dvdd vss sg13g2_buf_1
cw_tap1 tap1 vss 30f
cw_tap2 tap2 vss 30f
cw_tap3 tap3 vss 30f
cw_tap4 tap4 vss 30f
cw_tap5 tap5 vss 30f
cw_tap6 tap6 vss 30f
cw_tap7 tap7 vss 30f
.ends tap_drive
