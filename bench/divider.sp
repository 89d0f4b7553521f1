Divide-by-32 chain from the tank, highest input frequency and power
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/cml_divider.spice
.include ../ip/cml_to_cmos.spice
.include ../ip/tspc_divider.spice
.include ../ip/edge_buffer.spice
.include ../ip/divider_chain.spice

.param vdd=1.2
.param fin=6.4e9
.param tankamp=0.7 flowest=5.8e9 fhighest=7e9
.param amp={tankamp/2}
.param fstep=0.25e9
.param fstart={fstep*floor(flowest/fstep-1e-6)}
.param fstop={1.15*fhighest}
.csparam fstart_deck={fstart}
.csparam fstep_deck={fstep}
.csparam fstop_deck={fstop}
.option method=trap

* tankamp is the differential amplitude that the oscillator bench prints, so each node swings half of it.
* The sweep starts on the 0.25 GHz grid below the lowest band's frequency and stops 15% above the
* tank's highest, so a margin past 15% is printed as that of the last step, which keeps the run short.

* SUPPLIES
* The chain has its own branch so that its current can be measured alone.
vdd vdd 0 {vdd}
vss vss 0 0
vmeter vdd vchain 0

* TANK STAND-IN
vtankp tankp 0 sin({vdd/2} {amp} {fin} 0 0 0)
vtankn tankn 0 sin({vdd/2} {amp} {fin} 0 0 180)
rtankp tankp inp 100
rtankn tankn inn 100

* BIAS
* An ideal 50 uA source stands in for the bias block's mirror.
iibias vchain ibias 50u

xchain inp inn fb fbl ibias vchain vss divider_chain

* FB LOADS
* The logic's fb/2 halver on the edge buffer's tap with 20 um of route, and on fb the PFD and the
* window inputs (stood in for by an inverter of both widths) with 200 um of route.
xhalf fbl fbhalf fbhalfb vdd vss tspc_divider
cwfbl fbl 0 4f
xpfdp pfdin fb vdd vdd sg13_lv_pmos w=3u l=0.13u
xpfdn pfdin fb vss vss sg13_lv_nmos w=3u l=0.13u
cwfb fb 0 40f

.control
set noaskquit
save vdd fb vmeter#branch

* FREQUENCY SWEEP
* From fstart in fstep steps, stopping at the first input that is not divided by 32 or past fstop.
* fmax is the last input of an unbroken run of passes from fstart, so a miss at fstart prints none.
* The first fb edge comes 0.35 fb periods after the start at tt but 1.2 at ss, where the converter
* takes 6 ns to bias itself, and its timing still shows the start. So each run lasts 4 fb periods,
* and the period from the second edge to the third must hold 32 input periods to within 1%, which a
* count of 31 or 33 cannot meet.
let fmax = 0
let failed = 0
let fin = fstart_deck
let ratio = 0
let power_mw = 0
while failed = 0 and fin le fstop_deck*1.000001
  alterparam fin = $&fin
  reset
  let step = 1/(50*fin)
  let stop = 4*32/fin
  tran $&step $&stop 0 $&step

  * A meas that misses its edge keeps its old value, so the edges are counted first
  let half = 0.5*v(vdd)[0]
  let points = length(time)
  let edges = (v(fb)[1,points-1] gt half) - (v(fb)[0,points-2] gt half)
  let rises = mean(edges gt 0)*(points-1)
  let good = 0
  if rises > 2.5
    let first = -1
    let second = -1
    meas tran first when v(fb)=$&half rise=2 > /dev/null
    meas tran second when v(fb)=$&half rise=3 > /dev/null
    let ratio = (second - first)*fin
    if first gt 0 and second gt first
      if abs(ratio/32 - 1) < 0.01
        let good = 1
      end
    end
    if good = 1 and fmax = 0
      let supply = 0
      meas tran supply avg vmeter#branch from=$&first to=$&second > /dev/null
      let power_mw = 1e3*supply*v(vdd)[0]
    end
  end
  echo "fin $&fin rises $&rises good $&good periods $&ratio"
  if good = 1
    let fmax = fin
    let fin = fin + fstep_deck
  else
    let failed = 1
  end
  destroy all
end

if fmax > 0
  let fmax_ghz = fmax/1e9
  echo "fmax_ghz = $&fmax_ghz"
  echo "power_mw = $&power_mw"
else
  echo "the first input frequency was not divided by 32"
end
.endc
.end
