* isospan top
.subckt isospan vdd vss ref rstb b0 b1 b2 t0 t1 t2 t3 t4 cal sel_lo sel_hi
+ se0 se1 se2 so0 so1 so2 odd_req p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 tick strobe fb vctrl

* Bias and calibration ladder
xbias vdd vss sel_lo sel_hi nbias pbias vref vcal bias

* Detector, pump and filter
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss vref up upb dn dnb t0 t1 t2 t3 t4 cal vcal vctrl cp
xlpf vctrl vss lpf

* Oscillator with its phase buffers
xring vdd vss nbias vctrl b0 b1 b2 p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 ring

* Phase selection and divider
xmux vdd vss rstb p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 se0 se1 se2 so0 so1 so2 odd_req
+ strobe clk_div mux
xdiv vdd vss clk_div rstb tick strobe fb div30

* Wire loads between blocks (estimates)
* Phases run from the buffers to the mux, the pump's bias and vctrl cross
* the pump, filter and ring, and the rest join neighbouring blocks.
cwp0 p0 vss 5f
cwp1 p1 vss 5f
cwp2 p2 vss 5f
cwp3 p3 vss 5f
cwp4 p4 vss 5f
cwp5 p5 vss 5f
cwp6 p6 vss 5f
cwp7 p7 vss 5f
cwp8 p8 vss 5f
cwp9 p9 vss 5f
cwvctrl vctrl vss 20f
cwnbias nbias vss 10f
cwvref vref vss 10f
cwvcal vcal vss 10f
cwup up vss 3f
cwupb upb vss 3f
cwdn dn vss 3f
cwdnb dnb vss 3f
cwref ref vss 3f
cwfb fb vss 3f
cwclk clk_div vss 3f
cwstrobe strobe vss 3f
cwtick tick vss 3f
.ends isospan
