Timba oscillator device noise at bias points frozen along the cycle
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../ip/vco_tank.spice
.include ../ip/coil.spice
.include ../ip/cml_divider.spice
.include ../ip/output_buffer.spice
.include serializer_load.spice

.param vdd=1.2
.param band=8 vctrl=0.575 vvar=1.01 fosc=6.4e9
.param fflicker=100k fwhite=100meg

* SUPPLIES
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vvar vvar 0 dc {vvar} ac 1
vctrl vctrl 0 {vctrl}

* CONTROLS
ven en_drive 0 {vdd}
ren en_drive en 1k
vb0 b0_drive 0 {vdd*(band-2*floor(band/2))}
vb1 b1_drive 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2_drive 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3_drive 0 {vdd*floor(band/8)}
rb0 b0_drive b0 1k
rb1 b1_drive b1 1k
rb2 b2_drive b2 1k
rb3 b3_drive b3 1k

* OSCILLATOR
* Both tank nodes are held at their voltages at one point of the cycle, so every device
* sits at that bias and its noise flows into the two sources. At fosc the coil's series
* resistance then shows as its parallel noise current across the tank.
xvco tp tn vctrl vvar b0 b1 b2 b3 en vdd_osc 0 vco_tank
xcoil tp tn vdd 0 coil
vholdp tp 0 0
vholdn tn 0 0

* LOADS
xdiv tp tn divp divn ibias_div vdd 0 cml_divider
xbuf tp tn outp outn ibias_buf en vdd 0 output_buffer
xserializer outp outn vdd 0 serializer_load
idiv vdd ibias_div 50u
ibuf vdd ibias_buf 50u

* NOISE OUTPUTS
* The currents into tp, into tn and their sum, each read as a voltage across 1 ohm
hnoisep noisep 0 vholdp 1
hnoisen noisen 0 vholdn 1
hnoisesum noisesum 0 poly(2) vholdp vholdn 0 1 1

.param vtp_0=0.6 vtp_1=0.6 vtp_2=0.6 vtp_3=0.6 vtp_4=0.6 vtp_5=0.6 vtp_6=0.6 vtp_7=0.6 vtp_8=0.6 vtp_9=0.6 vtp_10=0.6 vtp_11=0.6 vtp_12=0.6 vtp_13=0.6 vtp_14=0.6 vtp_15=0.6
.param vtn_0=0.6 vtn_1=0.6 vtn_2=0.6 vtn_3=0.6 vtn_4=0.6 vtn_5=0.6 vtn_6=0.6 vtn_7=0.6 vtn_8=0.6 vtn_9=0.6 vtn_10=0.6 vtn_11=0.6 vtn_12=0.6 vtn_13=0.6 vtn_14=0.6 vtn_15=0.6
.csparam points=16
.csparam fosc={fosc}
.csparam fflicker={fflicker}
.csparam fwhite={fwhite}
.csparam vtp_0={vtp_0}
.csparam vtp_1={vtp_1}
.csparam vtp_2={vtp_2}
.csparam vtp_3={vtp_3}
.csparam vtp_4={vtp_4}
.csparam vtp_5={vtp_5}
.csparam vtp_6={vtp_6}
.csparam vtp_7={vtp_7}
.csparam vtp_8={vtp_8}
.csparam vtp_9={vtp_9}
.csparam vtp_10={vtp_10}
.csparam vtp_11={vtp_11}
.csparam vtp_12={vtp_12}
.csparam vtp_13={vtp_13}
.csparam vtp_14={vtp_14}
.csparam vtp_15={vtp_15}
.csparam vtn_0={vtn_0}
.csparam vtn_1={vtn_1}
.csparam vtn_2={vtn_2}
.csparam vtn_3={vtn_3}
.csparam vtn_4={vtn_4}
.csparam vtn_5={vtn_5}
.csparam vtn_6={vtn_6}
.csparam vtn_7={vtn_7}
.csparam vtn_8={vtn_8}
.csparam vtn_9={vtn_9}
.csparam vtn_10={vtn_10}
.csparam vtn_11={vtn_11}
.csparam vtn_12={vtn_12}
.csparam vtn_13={vtn_13}
.csparam vtn_14={vtn_14}
.csparam vtn_15={vtn_15}

.control
echo "vco_noise_fosc_hz = $&fosc"
echo "vco_noise_fflicker_hz = $&fflicker"
echo "vco_noise_points = $&points"

* Each noise run leaves its spectra in plot noise1 once the earlier plots are destroyed.
let k = 0
while k < points
  set index = $&k
  set name = vtp_$index
  let value = $name
  alter vholdp dc = $&value
  set name = vtn_$index
  let value = $name
  alter vholdn dc = $&value
  foreach output noisep noisen noisesum

    * WHITE AT THE OSCILLATION FREQUENCY
    noise v($output) vvar lin 1 $&fosc $&fosc
    setplot noise1
    let density = onoise_spectrum
    echo "vco_noise_white $index $output $&density"
    destroy all

    * FLICKER OF THE CROSS-COUPLED DEVICES AND THE HEADER
    * Each device's density is printed at fflicker and at fwhite, where its flicker has gone.
    noise v($output) vvar dec 3 $&fflicker $&fwhite 1
    setplot noise1
    let last = length(frequency) - 1
    foreach device xnp.nsg13_lv_nmos xnn.nsg13_lv_nmos xpp.nsg13_lv_pmos xpn.nsg13_lv_pmos xhead.nsg13_lv_pmos
      let spectrum = "onoise_n.xvco.$device"
      let low = spectrum[0]
      let high = spectrum[last]
      echo "vco_noise_device $index $output $device $&low $&high"
    end
    destroy all
  end
  let k = k + 1
end
.endc
.end
