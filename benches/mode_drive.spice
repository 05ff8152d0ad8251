* Mode drivers of the control logic
.subckt mode_drive dvdd vss fast_level pd_level fast pd

* drive each level shifter as the logic's output buffers do, over a 300 um route
xdrive_fast fast fast_level dvdd vss sg13g2_buf_1
xdrive_pd pd pd_level dvdd vss sg13g2_buf_1
cw_fast fast vss 30f
cw_pd pd vss 30f
.ends mode_drive
