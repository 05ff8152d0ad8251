* Control logic through d_cosim
* The bench drives clk, rst_n, gain2, gain1, gain0, settle_pin and pd_pin at dvdd. Every
* input must start at the level opposite its first change and make that change after time 0,
* because d_cosim delivers no input state at time 0. sleep, which drives pd, is known once
* pd_pin has risen or two clock edges have passed with pd_pin low.
.include benches/tap_drive.spice

* logic supply
vlogic dvdd 0 {dvdd}

* Bridge the inputs into the logic, the vector's last bit first. The bridge switches at half
* dvdd with no undefined band, because an edge with a time point inside such a band reaches
* Icarus as 0, x, 1, which the logic counts as two clock edges.
aadc [pd_pin settle_pin gain2 gain1 gain0 rst_n clk]
+ [pd_d settle_d gain2_d gain1_d gain0_d rst_n_d clk_d] logic_in
.model logic_in adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}

* run koksa_ctrl in Icarus, compiled into this run's folder
acontrol [pd_d settle_d gain2_d gain1_d gain0_d rst_n_d clk_d]
+ [sleep_d fast_d tap7_d tap6_d tap5_d tap4_d tap3_d tap2_d tap1_d] koksa_ctrl_logic
.model koksa_ctrl_logic d_cosim simulation="ivlng" sim_args=["koksa_ctrl.vvp"]

* Bridge each output at dvdd into the logic's driver cell. An unknown output drives 0 V,
* which opens its tap, leaves the window closed and keeps the macro powered.
adac [sleep_d fast_d tap7_d tap6_d tap5_d tap4_d tap3_d tap2_d tap1_d]
+ [level_pd level_fast level7 level6 level5 level4 level3 level2 level1] logic_out
.model logic_out dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=1n t_fall=1n
xtaps dvdd 0 level1 level2 level3 level4 level5 level6 level7
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap_drive

* drive fast and pd as the taps are driven, the analog pd from the logic's sleep
xdrive_fast fast level_fast dvdd 0 sg13g2_buf_1
xdrive_pd pd level_pd dvdd 0 sg13g2_buf_1
cw_fast fast 0 30f
cw_pd pd 0 30f

.control
shell iverilog -g2012 -o koksa_ctrl.vvp $ROOT/rtl/koksa_ctrl.sv $ROOT/benches/koksa_ctrl_cosim.sv
set aux_path = xdut.xaux
set aux_tap = 0
set aux_supply = vdd
set fast_node = xdut.fast_shifted
set pd_node = xdut.pd_shifted
set fast_intended = 0
set pd_intended = 0
.endc
