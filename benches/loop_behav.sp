isospan loop on behavioural blocks

* Operating point
* The VCO is linear at 250 MHz/V through 750 MHz at 0.85 V, and k = 0.72
* settles the loop at 748.2 MHz, so vctrl starts at 0.8428 V.
.param fcentre=750e6 kvco=250e6 vcentre=0.85
.param fpreset=748.2e6 vpreset={vcentre + (fpreset - fcentre)/kvco}
.param icp=50u
.param tref=13.768n

* Reset and reference
* rstb opens high so the logic sees a falling edge, which its asynchronous
* reset needs in Icarus. The first fb edge comes at 18.79 ns, so tref puts
* the reference's mid-rail crossing 5 ns ahead of it.
vrstb rstb 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 3n 0 3.05n {vdd})
vref ref 0 pulse(0 {vdd} {tref} 50p 50p 19.95n 40n)

* Oscillator at ten times the VCO frequency
* The arrays hold 10 x (750 MHz + 250 MHz/V x (vctrl - 0.85 V)) at 0 V and 2 V.
aosc vctrl fast_d vco
.model vco d_osc cntl_array=[0 2] freq_array=[5.375e9 10.375e9]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* Ten phases from a five-stage Johnson counter
* Each stage lags the one before by one fast cycle, a tenth of the VCO
* period, and the complements give p5 to p9.
aring0 d9 fast_d null null d0 d5 flop
aring1 d0 fast_d null null d1 d6 flop
aring2 d1 fast_d null null d2 d7 flop
aring3 d2 fast_d null null d3 d8 flop
aring4 d3 fast_d null null d4 d9 flop
.model flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p

* Sense reset and reference at half supply
asense [rstb ref] [rstb_d ref_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
arst rstb_d rst_d gate_inv
.model gate_inv d_inverter rise_delay=1p fall_delay=1p

* Even and odd 5:1 muxes
* Inputs are the select code (LSB first) then the five phases; codes 5, 6
* and 7 fold back onto the first three phases.
amux_even [se0_d se1_d se2_d d0 d2 d4 d6 d8] even_d select5
amux_odd [so0_d so1_d so2_d d1 d3 d5 d7 d9] odd_mux_d select5
.model select5 d_lut rise_delay=1p fall_delay=1p table_values="0000000010000100010000101100011000100001101001010110001111100111000100001001010001010010110101100011000110110101011100111111011100001000100011000100101011001110001010011010110101101011111011110001100010011100010110101101111000111001101111010111101111111111"

* Capture odd_req at strobe, then retime while both mux outputs are low
acapture [strobe_d odd_d parity_d] capture_d hold_mux
.model hold_mux d_lut rise_delay=1p fall_delay=1p table_values="00011011"
aparity capture_d clk_div_d null rst_d parity_d null flop
anor [even_d odd_mux_d] window_d gate_nor
.model gate_nor d_nor rise_delay=1p fall_delay=1p
aretime parity_d window_d null rst_d use_odd_d null flop

* 2:1 mux onto clk_div
aout [use_odd_d even_d odd_mux_d] clk_div_d out_mux
.model out_mux d_lut rise_delay=1p fall_delay=1p table_values="00100111"

* Divide by 30
* Initial counts put the first fb rise on the 15th clk_div edge, with tick
* rising on edges 5, 15, 25 and strobe four edges after each tick.
atick clk_div_d tick_d div_tick
.model div_tick d_fdiv div_factor=10 high_cycles=5 i_count=6 rise_delay=1p fall_delay=1p
afb clk_div_d fb_d div_fb
.model div_fb d_fdiv div_factor=30 high_cycles=15 i_count=16 rise_delay=1p fall_delay=1p
astrobe clk_div_d strobe_d div_strobe
.model div_strobe d_fdiv div_factor=10 high_cycles=1 i_count=2 rise_delay=1p fall_delay=1p

* Step logic from the RTL
* The d_cosim runs on the digital nets here; the kit buffers of the transistor
* loop's interface would take most of this deck's run time. Ports as in
* loop_logic: tick rst_n in, then se[2:0] so[2:0] odd_req, MSB first.
alogic [tick_d rstb_d] [se2_d se1_d se0_d so2_d so1_d so0_d odd_d] logic_rtl
.model logic_rtl d_cosim simulation="ivlng" sim_args=["loop_logic.vvp"] delay=1n

* Tristate PFD with a 300 ps reset
aone one pfd_high
.model pfd_high d_pullup
aup one ref_d null pfd_reset up_d null flop
adn one fb_d null pfd_reset dn_d null flop
areset [up_d dn_d] pfd_reset pfd_and
.model pfd_and d_and rise_delay=300p fall_delay=1p

* Pump into the filter
aout_dac [up_d dn_d fb_d d0] [up dn fb p0] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
bpump 0 vctrl i = {icp}*(v(up) - v(dn))/{vdd}
xlpf vctrl 0 lpf

.ic v(vctrl)={vpreset} v(xlpf.mid)={vpreset} v(xlpf.top)={vpreset}

.save v(ref) v(fb) v(vctrl) v(p0)
.control
set wr_singlescale
shell python3 -c "import sys; sys.path.insert(0, '$ROOT/benches'); import logic_build; logic_build.compile_logic('.')"
tran 25p 8u 0 50p
linearize v(ref) v(fb) v(vctrl) v(p0)
wrdata loop_behav.txt v(ref) v(fb) v(vctrl) v(p0)
.endc
.end
