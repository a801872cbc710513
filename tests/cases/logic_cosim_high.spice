Step logic with rstb high from time zero
.include models.spice
.include logic.spice
.param vdd=1.8

vdd vdd 0 {vdd}

* Drive tick and a reset that never asserts through kit buffers
vtick tick_source 0 pulse(0 {vdd} 30n 80p 80p 6.587n 13.333n)
xtick tick_source 0 0 vdd vdd tick sky130_fd_sc_hd__buf_2
vreset reset_source 0 {vdd}
xreset reset_source 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2

xlogic vdd 0 tick rstb se0 se1 se2 so0 so1 so2 odd_req logic_cosim

* Load each select with a kit inverter
xload0 se0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
xload1 se1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
xload2 se2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
xload3 so0 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1
xload4 so1 0 0 vdd vdd load4 sky130_fd_sc_hd__inv_1
xload5 so2 0 0 vdd vdd load5 sky130_fd_sc_hd__inv_1
xload6 odd_req 0 0 vdd vdd load6 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
tran 20p 560n
wrdata logic_cosim_high.txt v(tick) v(rstb) v(se0) v(se1) v(se2) v(so0) v(so1) v(so2) v(odd_req)
rusage totaltime
.endc
.end
