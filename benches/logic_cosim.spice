* Step logic interface for the transistor loop

* The deck supplies the model card logic_rtl (d_cosim on loop_logic under
* logic_cosim_top), because its vvp path belongs to the run folder.

.subckt logic_cosim vdd vss tick rstb se0 se1 se2 so0 so1 so2 odd_req

* Sense tick and rstb at half supply
* Equal thresholds leave no unknown band: an X on tick would clock the
* logic twice, since 0 to X and X to 1 are both rising edges in Verilog.
ainputs [%vd(tick vss) %vd(rstb vss)] [tick_d rstb_d] logic_sense
.model logic_sense adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* Run the logic in Icarus
* Ports in order: inputs tick rst_n, then se[2:0] so[2:0] odd_req, each
* vector most significant bit first.
alogic [tick_d rstb_d] [se2_d se1_d se0_d so2_d so1_d so0_d odd_d] logic_rtl

* Drive the selects through kit buffers
adrive [se0_d se1_d se2_d so0_d so1_d so2_d odd_d]
+ [se0_a se1_a se2_a so0_a so1_a so2_a odd_a] logic_drive
.model logic_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=80p t_fall=80p

xse0 se0_a vss vss vdd vdd se0 sky130_fd_sc_hd__buf_2
xse1 se1_a vss vss vdd vdd se1 sky130_fd_sc_hd__buf_2
xse2 se2_a vss vss vdd vdd se2 sky130_fd_sc_hd__buf_2
xso0 so0_a vss vss vdd vdd so0 sky130_fd_sc_hd__buf_2
xso1 so1_a vss vss vdd vdd so1 sky130_fd_sc_hd__buf_2
xso2 so2_a vss vss vdd vdd so2 sky130_fd_sc_hd__buf_2
xodd odd_a vss vss vdd vdd odd_req sky130_fd_sc_hd__buf_2

.ends
