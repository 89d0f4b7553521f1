Divide-by-32 chain from the tank, highest input frequency and power
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/cml_divider.spice
.include ../ip/cml_to_cmos.spice
.include ../ip/tspc_divider.spice
.include ../ip/divider_chain.spice

.param vdd=1.2
.param fin=6.4e9
.param amp=0.35
.csparam fin_deck={fin}
.option method=trap

* SUPPLIES
* The chain has its own branch so that its current can be measured alone.
vdd vdd 0 {vdd}
vss vss 0 0
vmeter vdd vchain 0

* TANK STAND-IN
vtankp tankp 0 sin(0.6 {amp} {fin} 0 0 0)
vtankn tankn 0 sin(0.6 {amp} {fin} 0 0 180)
rtankp tankp inp 100
rtankn tankn inn 100

* BIAS
* An ideal 50 uA source stands in for the bias block's mirror.
iibias vchain ibias 50u

xchain inp inn fb ibias vchain vss divider_chain

* FB LOADS
* The logic's fb/2 halver, the PFD input (stood in for by an inverter) and
* 100 um of route.
xhalf fb fbhalf fbhalfb vdd vss tspc_divider
xpfdp pfdin fb vdd vdd sg13_lv_pmos w=2u l=0.13u
xpfdn pfdin fb vss vss sg13_lv_nmos w=1u l=0.13u
cwfb fb 0 20f

.control
set noaskquit
save vdd fb vmeter#branch

* The first run is at the deck's own fin, 6.4 GHz unless overridden, and the
* sweep follows. The sweep stops at the first failure, so every frequency
* below fmax has been divided correctly. A meas that misses its edge prints
* an error, so the rising edges of fb are counted before any meas.
let fmax = 0
let failed = 0
let fin_first = fin_deck
foreach f 0 7e9 7.5e9 8e9 8.5e9 9e9 9.5e9 10e9
  if failed = 0
    if $f = 0
      let fin = fin_first
    else
      alterparam fin = $f
      reset
      let fin = $f
    end

    * Start-up takes at most one fb period, then four periods are counted.
    * The count spans an even number of periods because the fb/2 load makes
    * alternate fb periods differ by a few picoseconds.
    let step = 1/(50*fin)
    let stop = 7*32/fin
    tran $&step $&stop 0 $&step

    let half = 0.5*v(vdd)[0]
    let points = length(time)
    let edges = (v(fb)[1,points-1] gt half) - (v(fb)[0,points-2] gt half)
    let rises = mean(edges gt 0)*(points-1)
    let good = 0
    if rises > 5.5
      meas tran start trig at=0 targ v(fb) val=half rise=2
      meas tran span trig v(fb) val=half rise=2 targ v(fb) val=half rise=6
      let ratio = fin*span/4
      if abs(ratio/32-1) < 1e-3
        let good = 1
      end
      if $f = 0
        let finish = start + span
        meas tran supply avg vmeter#branch from=$&start to=$&finish
        let power_mw = 1e3*supply*v(vdd)[0]
        let fb_ratio = ratio
        echo "power_mw = $&power_mw"
        echo "fb_ratio = $&fb_ratio"
      end
    end
    if $f = 0
      if good = 0
        echo "fb is not fin/32 at the first frequency"
      end
    else
      if good = 1
        let fmax = fin
      else
        let failed = 1
      end
    end
    echo "fin $&fin rises $&rises good $&good"
    destroy all
  end
end

if fmax > 0
  let fmax_ghz = fmax/1e9
  echo "fmax_ghz = $&fmax_ghz"
else
  echo "no tested input frequency was divided correctly"
end
.endc
.end
