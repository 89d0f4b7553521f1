.subckt timba_analog ref en vvar_fast hold cal inner b0 b1 b2 b3 t0 t1 t2 t3 outp outn ref2 fb2 hi lo inwin vdd vss

* SUPPLY SENSES
* Zero-volt sources split the supply by block, so that a bench can read each block's current
vsbias vdd vdd_bias 0
vsosc vdd vdd_osc 0
vsout vdd vdd_out 0
vsdiv vdd vdd_div 0
vsclk vdd vdd_clk 0       ; reference edge buffer, its inverter and both halvers
vspfd vdd vdd_pfd 0       ; PFD and phase window
vscp vdd vdd_cp 0
vswin vdd vdd_win 0

* BIAS
xbias en vvar_fast iref_cp ibias_div ibias_buf ibias_win vcal vvar vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd_bias vss bias

* OSCILLATOR
xvco tp tn vctrl vvar b0 b1 b2 b3 en vdd_osc vss vco_tank
xcoil tp tn vdd_osc vss coil
xbuf tp tn outp outn ibias_buf en vdd_out vss output_buffer

* FEEDBACK
xdiv tp tn fb fbl ibias_div vdd_div vss divider_chain
xrefedge ref refb refl vdd_clk vss edge_buffer            ; at the pin: refb for the PFD and the window, refl for ref/2
xrefinvp refn refl vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u  ; as a chain stage's output buffer, which drives the same clock input
xrefinvn refn refl vss vss sg13_lv_nmos w=1u l=0.13u   ; half the PMOS, as in the chain's buffers
xrefhalf refn ref2 ref2b vdd_clk vss tspc_divider         ; on the inverted reference, so fb/2 is sampled mid-phase
xfbhalf fbl fb2 fb2b vdd_clk vss tspc_divider

* PHASE DETECTOR, PUMP AND FILTER
xpfd refb fb hold up upb dn dnb vdd_pfd vss pfd
xphw refb fb hold inwin vdd_pfd vss phase_window
xcp up upb dn dnb t0 t1 t2 t3 iref_cp vctrl vcal cal vdd_cp vss cp
xlf vctrl vdd vss loop_filter
xwin vctrl inner hi lo ibias_win vth_in_hi vth_in_lo vth_out_hi vth_out_lo vdd_win vss window_monitor

* WIRES
cwvctrl vctrl vss 30f      ; 150 um from the filter to the varactors
cwfb fb vss 40f            ; 200 um from the divider's edge buffer to the PFD and the window
cwfbl fbl vss 4f           ; 20 um to the fb/2 halver
cwref refb vss 40f         ; 200 um from the reference pin's edge buffer
cwrefl refl vss 4f         ; 20 um to the ref/2 inverter
cwup up vss 4f             ; 20 um PFD to pump
cwdn dn vss 4f
cwupb upb vss 4f
cwdnb dnb vss 4f
cwiref iref_cp vss 20f     ; 100 um bias to pump
cwvcal vcal vss 20f
cwdiv ibias_div vss 20f
cwbuf ibias_buf vss 20f
cwwin ibias_win vss 20f
cwvvar vvar vss 20f
cwinwin inwin vss 20f      ; 100 um to the controller
cwfast vvar_fast vss 20f   ; 100 um from the controller
.ends timba_analog
