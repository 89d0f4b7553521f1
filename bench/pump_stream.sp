PFD and charge pump on the loop filter, cycle charge of a stream of pulses at one offset
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/pfd.spice
.include ../ip/cp.spice
.include ../ip/loop_filter.spice

.param vdd=1.2
.param vctrl=0.575
.param trim=7
.param cvctrl=0.8p ; tank's capacitance on vctrl, measured at this corner with the tank oscillating
.param tref=5n
.param cycles=6 ; pulses of each stream, the last one measured
.param size0=-1 size1=-1 size2=-1 size3=-1 size4=-1 size5=-1 size6=-1 size7=-1 size8=-1 size9=-1 ; s, each run at minus and plus, one not above zero not at all
.param offset=0 ; set by the loop below
.param ratio=0.9 ; expected charge over the ideal one, for the sink's preset
.param tmax=100p
.include pfd_edges.inc
.param tstart={1.2n+tref/2} ; first ref edge, after hold is released and after the earliest fb edge
.param b0={trim-2*floor(trim/2)}
.param b1={floor(trim/2)-2*floor(trim/4)}
.param b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)}
.option method=trap trtol=1 reltol=2e-4
.csparam tref={tref}
.csparam cycles={cycles}
.csparam tstart={tstart}
.csparam tmax={tmax}
.csparam size0={size0}
.csparam size1={size1}
.csparam size2={size2}
.csparam size3={size3}
.csparam size4={size4}
.csparam size5={size5}
.csparam size6={size6}
.csparam size7={size7}
.csparam size8={size8}
.csparam size9={size9}

vdd vdd 0 {vdd}

* CLOCKS
vrefs ref 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tref/2-tedge} {tref})
vfbs fb 0 pulse(0 {vdd} {tstart+offset} {tedge} {tedge} {tref/2-tedge} {tref})

* PFD AND PUMP
vhold hold 0 pwl(0 {vdd} 1n {vdd} {1n+tedge} 0)
xpfd ref fb hold up upb dn dnb vdd 0 pfd
vt0 t0 0 {vdd*b0}
vt1 t1 0 {vdd*b1}
vt2 t2 0 {vdd*b2}
vt3 t3 0 {vdd*b3}
iref vdd iref 10u
vcal cal 0 0
vcalsrc vcals 0 0.505
rcal vcals vcal 3k ; ladder source resistance
xcp up upb dn dnb t0 t1 t2 t3 iref pump_out vcal cal vdd 0 cp
vmeter pump_out vctrl 0

* FILTER
xlf vctrl vdd 0 loop_filter
cvar vctrl 0 {cvctrl}
cwvctrl vctrl 0 20f

* VCTRL HELD AT ITS SET POINT
* A stream at one offset puts a mean current of up to half the pump's into the filter, which would move vctrl by a
* volt over a few cycles, or through R alone if C1 were held. An ideal sink on vctrl takes that mean current
* instead, and a weak pull holds C1 at the set point, so that the mean of vctrl over a cycle settles there while
* vctrl follows each pulse as it does in the loop. The sink is the pump's own current through two one-period
* low-passes, preset to the expected mean and started at the first edge. None of these currents passes
* through vmeter.
.param gpull=640u ; 25 ns on C1
.param tfirst={tstart+min(offset,0)}
.param ipreset={1k*ratio*(15+trim)*10u*offset/tref} ; V per mA
bpump1 0 vpump1 i=(time > {tfirst} ? 1p*(1k*i(vmeter) - v(vpump1))/{tref} : 0)
cpump1 vpump1 0 1p
bpump2 0 vpump2 i=(time > {tfirst} ? 1p*(v(vpump1) - v(vpump2))/{tref} : 0)
cpump2 vpump2 0 1p
bsink vctrl 0 i=(time > {tfirst} ? v(vpump2)/1k : 0)
bhold 0 xlf.zero i={gpull}*({vctrl} - v(xlf.zero))

.ic v(vctrl)={vctrl} v(xlf.zero)={vctrl} v(vpump1)={ipreset} v(vpump2)={ipreset}

* Every cycle's charge is printed over the window of the slides, centred on its ref edge, with vctrl's mean there
* and its value just before the cycle's first edge. Once the stream is steady, each window holds one cycle's
* charge even where a long pulse and its reset reach past the window's end.
.control
foreach name size0 size1 size2 size3 size4 size5 size6 size7 size8 size9
  let size = $name
  foreach sign -1 1
    let here = $sign * size
    if size gt 0
      alterparam offset = $&here
      reset
      let tstop = tstart + (cycles - 0.5) * tref
      tran 1p $&tstop 0 $&tmax
      let cycle = 0
      while cycle lt cycles
        let from = tstart + (cycle - 0.5) * tref
        let to = from + tref
        let at = tstart + cycle * tref + (here lt 0) * here - 20p
        let charge = 1
        let vmean = -1
        let vstart = -1
        meas tran charge integ i(vmeter) from=$&from to=$&to
        meas tran vmean avg v(vctrl) from=$&from to=$&to
        meas tran vstart find v(vctrl) at=$&at
        if (charge eq 1) or (vmean eq -1) or (vstart eq -1)
          echo "Error: a measure of cycle $&cycle at $&here s found nothing"
        end
        echo "stream_cycle $&here $&cycle $&charge $&vmean $&vstart"
        let cycle = cycle + 1
      end
      echo "stream_charge $&here $&charge $&vmean"
    end
  end
end
echo "stream_cycles = $&cycles"
.endc

.end
