Timba divider chain and PFD, noise current at each switching node on the path to the PFD
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/cml_divider.spice
.include ../ip/cml_to_cmos.spice
.include ../ip/tspc_divider.spice
.include ../ip/edge_buffer.spice
.include ../ip/divider_chain.spice
.include ../ip/pfd.spice
.include ../ip/cp.spice

.param vdd=1.2
.param fin=6.4e9 amp=0.35
.param tref=5n tedge=30p
.param tfrom=4.5n
.param fflicker=100k fwhite=100meg
.option method=trap

* SUPPLIES
vdd vdd 0 {vdd}
vnoiseinput noiseinput 0 dc 0 ac 1

* TANK STAND-IN
vtankp tankp 0 sin(0.6 {amp} {fin} 0 0 0)
vtankn tankn 0 sin(0.6 {amp} {fin} 0 0 180)
rtankp tankp inp 100
rtankn tankn inn 100

* CHAIN
* An ideal 50 uA source stands in for the bias block's mirror.
iibias vdd ibias 50u
xchain inp inn fb fbl ibias vdd 0 divider_chain
xhalf fbl fbhalf fbhalfb vdd 0 tspc_divider
cwfb fb 0 40f ; 200 um of route to the PFD and the window
cwfbl fbl 0 4f ; 20 um to the halver

* PFD AND PUMP
* The reference comes through an edge buffer, as at the pin. Its phase against fb does not matter here.
* The buffer does not invert, so the source starts high to keep the rising edge of ref at 3.5 ns and
* every 5 ns after. The buffer's switching nodes are counted with the PFD's, because its noise reaches
* the loop at the PFD input as theirs does.
vrefs refs 0 pulse({vdd} 0 1n {tedge} {tedge} {tref/2-tedge} {tref})
xrefedge refs ref refl vdd 0 edge_buffer
cwref ref 0 40f ; 200 um of route to the PFD and the window
cwrefl refl 0 4f ; 20 um to the ref/2 inverter
vhold hold 0 pwl(0 {vdd} 1.5n {vdd} {1.5n+tedge} 0)
xpfd ref fb hold up upb dn dnb vdd 0 pfd
iref vdd iref 10u
vcal cal 0 0
vcalsrc vcal 0 0.505
vctrl vctrl 0 0.575
xcp up upb dn dnb 0 0 0 vdd iref vctrl vcal cal vdd 0 cp

* FROZEN CELLS
* One copy of each cell has every node held by a source. At each switching point the sources take the
* live cell's voltages, so every device sits at its bias there, and the current into the switching
* node's source is its noise. The other nodes are held, so only the devices on the switching node count.
* The live circuit's supply is turned off after the transient, because its latches otherwise need
* gmin stepping at every operating point.
vfrozen vdd_frozen 0 {vdd}
xfzc fzc_inp fzc_inn fzc_outp fzc_outn fzc_ibias vdd_frozen 0 cml_divider
xfzv fzv_inp fzv_inn fzv_out vdd_frozen 0 cml_to_cmos
xfzt fzt_clk fzt_out fzt_outb vdd_frozen 0 tspc_divider
xfzp fzp_ref fzp_fb fzp_hold fzp_up fzp_upb fzp_dn fzp_dnb vdd_frozen 0 pfd
xfze fze_in fze_out fze_tap vdd_frozen 0 edge_buffer

vfzc_inp fzc_inp 0 0
vfzc_inn fzc_inn 0 0
vfzc_outp fzc_outp 0 0
vfzc_outn fzc_outn 0 0
vfzc_ibias fzc_ibias 0 0
vfzc_cp xfzc.cp 0 0
vfzc_cn xfzc.cn 0 0
vfzc_mp xfzc.mp 0 0
vfzc_mn xfzc.mn 0 0
vfzc_sm xfzc.sm 0 0
vfzc_hm xfzc.hm 0 0
vfzc_ss xfzc.ss 0 0
vfzc_hs xfzc.hs 0 0
vfzv_inp fzv_inp 0 0
vfzv_inn fzv_inn 0 0
vfzv_out fzv_out 0 0
vfzv_tail xfzv.tail 0 0
vfzv_fold xfzv.fold 0 0
vfzv_drive xfzv.drive 0 0
vfzv_gate xfzv.gate 0 0
vfzv_mid xfzv.mid 0 0
vfzt_clk fzt_clk 0 0
vfzt_out fzt_out 0 0
vfzt_outb fzt_outb 0 0
vfzt_n1 xfzt.n1 0 0
vfzt_a xfzt.a 0 0
vfzt_q xfzt.q 0 0
vfzt_b xfzt.b 0 0
vfzt_n2 xfzt.n2 0 0
vfzt_n3 xfzt.n3 0 0
vfzp_ref fzp_ref 0 0
vfzp_fb fzp_fb 0 0
vfzp_hold fzp_hold 0 0
vfzp_up fzp_up 0 0
vfzp_upb fzp_upb 0 0
vfzp_dn fzp_dn 0 0
vfzp_dnb fzp_dnb 0 0
vfzp_ri xfzp.ri 0 0
vfzp_vi xfzp.vi 0 0
vfzp_a xfzp.a 0 0
vfzp_na xfzp.na 0 0
vfzp_c xfzp.c 0 0
vfzp_nc xfzp.nc 0 0
vfzp_d xfzp.d 0 0
vfzp_nd xfzp.nd 0 0
vfzp_rd xfzp.rd 0 0
vfzp_e xfzp.e 0 0
vfzp_ne1 xfzp.ne1 0 0
vfzp_ne2 xfzp.ne2 0 0
vfzp_b xfzp.b 0 0
vfzp_nb xfzp.nb 0 0
vfzp_g xfzp.g 0 0
vfzp_ng xfzp.ng 0 0
vfzp_h xfzp.h 0 0
vfzp_nh xfzp.nh 0 0
vfzp_f xfzp.f 0 0
vfzp_nf1 xfzp.nf1 0 0
vfzp_nf2 xfzp.nf2 0 0
vfzp_ar1 xfzp.ar1 0 0
vfzp_br1 xfzp.br1 0 0
vfzp_x xfzp.x 0 0
vfzp_px xfzp.px 0 0
vfzp_prd xfzp.prd 0 0
vfzp_nr1 xfzp.nr1 0 0
vfzp_nr2 xfzp.nr2 0 0
vfzp_eb xfzp.eb 0 0
vfzp_ep xfzp.ep 0 0
vfzp_fb1 xfzp.fb1 0 0
vfzp_fp xfzp.fp 0 0
vfze_in fze_in 0 0
vfze_out fze_out 0 0
vfze_tap fze_tap 0 0
vfze_o1 xfze.o1 0 0
vfze_o2 xfze.o2 0 0
vfze_o3 xfze.o3 0 0
vfze_t1 xfze.t1 0 0

* SWITCHING NODE CURRENTS
* Each is read as a voltage across 1 ohm. The divider's is the difference of its two outputs.
hfz_cml fz_cml 0 poly(2) vfzc_outp vfzc_outn 0 1 -1
hfz_drive fz_drive 0 vfzv_drive 1
hfz_mid fz_mid 0 vfzv_mid 1
hfz_conv fz_conv 0 vfzv_out 1
hfz_q fz_q 0 vfzt_q 1
hfz_tout fz_tout 0 vfzt_out 1
hfz_ri fz_ri 0 vfzp_ri 1
hfz_a fz_a 0 vfzp_a 1
hfz_e fz_e 0 vfzp_e 1
hfz_ep fz_ep 0 vfzp_ep 1
hfz_up fz_up 0 vfzp_up 1
hfz_vi fz_vi 0 vfzp_vi 1
hfz_b fz_b 0 vfzp_b 1
hfz_f fz_f 0 vfzp_f 1
hfz_fp fz_fp 0 vfzp_fp 1
hfz_dn fz_dn 0 vfzp_dn 1
hfz_o1 fz_o1 0 vfze_o1 1
hfz_o2 fz_o2 0 vfze_o2 1
hfz_o3 fz_o3 0 vfze_o3 1
hfz_edge fz_edge 0 vfze_out 1

.csparam tfrom={tfrom}
.csparam fflicker={fflicker}
.csparam fwhite={fwhite}
.control
let tstop = tfrom + 5.2n
let tstep = 1/(50*6.4e9)
tran $&tstep $&tstop 0 $&tstep

* SIGNALS AT THE SWITCHING NODES
let s_cml = v(xchain.cmlp) - v(xchain.cmln)
let s_conv_drive = v(xchain.xconvert.drive)
let s_conv_mid = v(xchain.xconvert.mid)
let s_conv_out = v(xchain.clk1)
let s_tspc1_q = v(xchain.xdiv1.q)
let s_tspc1_out = v(xchain.clk2)
let s_tspc2_q = v(xchain.xdiv2.q)
let s_tspc2_out = v(xchain.clk3)
let s_tspc3_q = v(xchain.xdiv3.q)
let s_tspc3_out = v(xchain.clk4)
let s_tspc4_q = v(xchain.xdiv4.q)
let s_tspc4_out = v(xchain.fbd)
let s_fbedge_o1 = v(xchain.xedge.o1)
let s_fbedge_o2 = v(xchain.xedge.o2)
let s_fbedge_o3 = v(xchain.xedge.o3)
let s_fbedge_out = v(fb)
let s_refedge_o1 = v(xrefedge.o1)
let s_refedge_o2 = v(xrefedge.o2)
let s_refedge_o3 = v(xrefedge.o3)
let s_refedge_out = v(ref)
let s_pfd_ri = v(xpfd.ri)
let s_pfd_a = v(xpfd.a)
let s_pfd_e = v(xpfd.e)
let s_pfd_ep = v(xpfd.ep)
let s_pfd_up = v(up)
let s_pfd_vi = v(xpfd.vi)
let s_pfd_b = v(xpfd.b)
let s_pfd_f = v(xpfd.f)
let s_pfd_fp = v(xpfd.fp)
let s_pfd_dn = v(dn)

* Both buffers pass a rising edge, so their stages fall, rise, fall and rise.
set names = ( cml conv_drive conv_mid conv_out tspc1_q tspc1_out tspc2_q tspc2_out tspc3_q tspc3_out tspc4_q tspc4_out fbedge_o1 fbedge_o2 fbedge_o3 fbedge_out refedge_o1 refedge_o2 refedge_o3 refedge_out pfd_ri pfd_a pfd_e pfd_ep pfd_up pfd_vi pfd_b pfd_f pfd_fp pfd_dn )
set edges = ( rise rise fall rise fall rise fall rise fall rise fall rise fall rise fall rise fall rise fall rise fall rise fall fall rise fall rise fall fall rise )
set signs = ( 1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 1 -1 -1 1 -1 1 -1 -1 1 )
set cells = ( 1 2 2 2 3 3 4 4 5 5 6 6 8 8 8 8 9 9 9 9 7 7 7 7 7 7 7 7 7 7 )
set outputs = ( fz_cml fz_drive fz_mid fz_conv fz_q fz_tout fz_q fz_tout fz_q fz_tout fz_q fz_tout fz_o1 fz_o2 fz_o3 fz_edge fz_o1 fz_o2 fz_o3 fz_edge fz_ri fz_a fz_e fz_ep fz_up fz_vi fz_b fz_f fz_fp fz_dn )
let count = 30
echo "edge_nodes = $&count"
echo "edge_fflicker_hz = $&fflicker"

* LIVE NODES BEHIND EACH FROZEN SOURCE
set cml_sources = ( vfzc_inp vfzc_inn vfzc_outp vfzc_outn vfzc_ibias vfzc_cp vfzc_cn vfzc_mp vfzc_mn vfzc_sm vfzc_hm vfzc_ss vfzc_hs )
set cml_live = ( inp inn xchain.cmlp xchain.cmln ibias xchain.xcml.cp xchain.xcml.cn xchain.xcml.mp xchain.xcml.mn xchain.xcml.sm xchain.xcml.hm xchain.xcml.ss xchain.xcml.hs )
set conv_sources = ( vfzv_inp vfzv_inn vfzv_out vfzv_tail vfzv_fold vfzv_drive vfzv_gate vfzv_mid )
set conv_live = ( xchain.cmlp xchain.cmln xchain.clk1 xchain.xconvert.tail xchain.xconvert.fold xchain.xconvert.drive xchain.xconvert.gate xchain.xconvert.mid )
set tspc_sources = ( vfzt_clk vfzt_out vfzt_outb vfzt_n1 vfzt_a vfzt_q vfzt_b vfzt_n2 vfzt_n3 )
set tspc1_internal = ( xchain.xdiv1.n1 xchain.xdiv1.a xchain.xdiv1.q xchain.xdiv1.b xchain.xdiv1.n2 xchain.xdiv1.n3 )
set tspc2_internal = ( xchain.xdiv2.n1 xchain.xdiv2.a xchain.xdiv2.q xchain.xdiv2.b xchain.xdiv2.n2 xchain.xdiv2.n3 )
set tspc3_internal = ( xchain.xdiv3.n1 xchain.xdiv3.a xchain.xdiv3.q xchain.xdiv3.b xchain.xdiv3.n2 xchain.xdiv3.n3 )
set tspc4_internal = ( xchain.xdiv4.n1 xchain.xdiv4.a xchain.xdiv4.q xchain.xdiv4.b xchain.xdiv4.n2 xchain.xdiv4.n3 )
set tspc_clk = ( xchain.clk1 xchain.clk2 xchain.clk3 xchain.clk4 )
set tspc_out = ( xchain.clk2 xchain.clk3 xchain.clk4 xchain.fbd )
set tspc_outb = ( xchain.clk2b xchain.clk3b xchain.clk4b xchain.fbdb )
set pfd_sources = ( vfzp_ref vfzp_fb vfzp_hold vfzp_up vfzp_upb vfzp_dn vfzp_dnb vfzp_ri vfzp_vi vfzp_a vfzp_na vfzp_c vfzp_nc vfzp_d vfzp_nd vfzp_rd vfzp_e vfzp_ne1 vfzp_ne2 vfzp_b vfzp_nb vfzp_g vfzp_ng vfzp_h vfzp_nh vfzp_f vfzp_nf1 vfzp_nf2 vfzp_ar1 vfzp_br1 vfzp_x vfzp_px vfzp_prd vfzp_nr1 vfzp_nr2 vfzp_eb vfzp_ep vfzp_fb1 vfzp_fp )
set pfd_live = ( ref fb hold up upb dn dnb xpfd.ri xpfd.vi xpfd.a xpfd.na xpfd.c xpfd.nc xpfd.d xpfd.nd xpfd.rd xpfd.e xpfd.ne1 xpfd.ne2 xpfd.b xpfd.nb xpfd.g xpfd.ng xpfd.h xpfd.nh xpfd.f xpfd.nf1 xpfd.nf2 xpfd.ar1 xpfd.br1 xpfd.x xpfd.px xpfd.prd xpfd.nr1 xpfd.nr2 xpfd.eb xpfd.ep xpfd.fb1 xpfd.fp )
set edge_sources = ( vfze_in vfze_out vfze_tap vfze_o1 vfze_o2 vfze_o3 vfze_t1 )
set fbedge_live = ( xchain.fbd fb fbl xchain.xedge.o1 xchain.xedge.o2 xchain.xedge.o3 xchain.xedge.t1 )
set refedge_live = ( refs ref refl xrefedge.o1 xrefedge.o2 xrefedge.o3 xrefedge.t1 )

alter vdd dc = 0
let k = 1
while k le count
  set index = $&k
  set name = $names[$index]
  set edge = $edges[$index]
  set sign = $signs[$index]
  set cell = $cells[$index]
  set output = $outputs[$index]
  setplot tran1

  * CROSSING
  * The threshold is the middle of the node's swing. The level before the edge is taken over 100 ps.
  let top = -1e30
  let bottom = 1e30
  let tto = tfrom + 5n
  meas tran top max s_$name from=$&tfrom to=$&tto > /dev/null
  meas tran bottom min s_$name from=$&tfrom to=$&tto > /dev/null
  let threshold = (top + bottom)/2
  let crossing = -1
  meas tran crossing when s_$name=$&threshold $edge=1 td=$&tfrom > /dev/null
  if crossing le tfrom or top le bottom
    echo "Error: switching node $name has no $edge edge after $&tfrom s"
    break
  end
  let early = crossing - 2p
  let late = crossing + 2p
  let vearly = 0
  let vlate = 0
  meas tran vearly find s_$name at=$&early > /dev/null
  meas tran vlate find s_$name at=$&late > /dev/null
  let slew = abs(vlate - vearly)/4p
  let before = crossing - 100p
  let low = 1e30
  let high = -1e30
  meas tran low min s_$name from=$&before to=$&crossing > /dev/null
  meas tran high max s_$name from=$&before to=$&crossing > /dev/null
  if $sign > 0
    let swing = threshold - low
  else
    let swing = high - threshold
  end

  set slew_text = "$&slew"
  set swing_text = "$&swing"
  set crossing_text = "$&crossing"

  * FREEZE THE CELL AT THE CROSSING
  if $cell = 1
    set sources = ( $cml_sources )
    set live = ( $cml_live )
  end
  if $cell = 2
    set sources = ( $conv_sources )
    set live = ( $conv_live )
  end
  if $cell ge 3 and $cell le 6
    let stage = $cell - 2
    set s = $&stage
    set sources = ( $tspc_sources )
    set live = ( $tspc_clk[$s] $tspc_out[$s] $tspc_outb[$s] )
    if $cell = 3
      set live = ( $live $tspc1_internal )
    end
    if $cell = 4
      set live = ( $live $tspc2_internal )
    end
    if $cell = 5
      set live = ( $live $tspc3_internal )
    end
    if $cell = 6
      set live = ( $live $tspc4_internal )
    end
  end
  if $cell = 7
    set sources = ( $pfd_sources )
    set live = ( $pfd_live )
  end
  if $cell = 8
    set sources = ( $edge_sources )
    set live = ( $fbedge_live )
  end
  if $cell = 9
    set sources = ( $edge_sources )
    set live = ( $refedge_live )
  end
  let j = 1
  let nodes = $#sources
  while j le nodes
    set at = $&j
    let value = 0
    meas tran value find v($live[$at]) at=$&crossing > /dev/null
    alter $sources[$at] dc = $&value
    let j = j + 1
  end

  * NOISE AND CHARGING CURRENT
  noise v($output) vnoiseinput lin 2 $&fflicker $&fwhite
  setplot previous
  let last = length(onoise_spectrum) - 1
  let density_low = onoise_spectrum[0]
  let density_high = onoise_spectrum[last]
  set noise_text = "$&density_low $&density_high"
  op
  let current = v($output)
  echo "edge_node $name $noise_text $&current $slew_text $swing_text $crossing_text"
  setplot tran1
  let k = k + 1
end
.endc
.end
