TSPC divide-by-2, highest clock frequency
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/tspc_divider.spice

.param vdd=1.2
.param fclk=3.2e9
.param edge=25p
.option method=trap

vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK DRIVER
* The pulse reaches the divider through a kit inverter of the size that
* drives the first stage in the chain, so the edges are real.
vclk src 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fclk-edge} {1/fclk})
rsrc src drive 100
xdrivep clk drive vdd vdd sg13_lv_pmos w=6u l=0.13u
xdriven clk drive vss vss sg13_lv_nmos w=3u l=0.13u
cwclk clk 0 4f

* DIVIDER AND ITS NEXT STAGE
xdut clk out outb vdd vss tspc_divider
cwout out 0 4f
xnext out next nextb vdd vss tspc_divider

.control
set noaskquit
save vdd out next

* The sweep stops at the first failure, so every frequency below fmax has
* been divided correctly.
let fmax = 0
let failed = 0
foreach f 3e9 3.25e9 3.5e9 3.75e9 4e9 4.25e9 4.5e9 4.75e9 5e9 5.25e9 5.5e9 5.75e9 6e9 6.25e9 6.5e9 6.75e9 7e9 7.25e9 7.5e9 7.75e9 8e9
  if failed = 0
    alterparam fclk = $f
    reset
    let fclk = $f
    let step = 1/(50*fclk)
    let stop = 24*2/fclk
    tran $&step $&stop 0 $&step

    * Count 16 output periods after 4 of start-up, and 4 of the next stage.
    * A meas that misses its edge prints an error, so the edges are counted first.
    let half = 0.5*v(vdd)[0]
    let points = length(time)
    let edges_out = (v(out)[1,points-1] gt half) - (v(out)[0,points-2] gt half)
    let edges_next = (v(next)[1,points-1] gt half) - (v(next)[0,points-2] gt half)
    let rises_out = mean(edges_out gt 0)*(points-1)
    let rises_next = mean(edges_next gt 0)*(points-1)
    let good = 0
    if rises_out > 20.5 & rises_next > 6.5
      meas tran span_out trig v(out) val=half rise=5 targ v(out) val=half rise=21
      meas tran span_next trig v(next) val=half rise=3 targ v(next) val=half rise=7
      let ratio_out = 16/span_out/fclk
      let ratio_next = 4/span_next/fclk
      if abs(ratio_out*2-1) < 1e-3 & abs(ratio_next*4-1) < 1e-3
        let good = 1
      end
    end
    if good = 1
      let fmax = fclk
    else
      let failed = 1
    end
    echo "fclk $&fclk good $&good"
    destroy all
  end
end

if fmax > 0
  let fmax_ghz = fmax/1e9
  echo "fmax_ghz = $&fmax_ghz"
else
  echo "no tested clock frequency was divided correctly"
end
.endc
.end
