# pump_gain, fifth attempt

The fourth attempt left the PFD's own share near zero offset. Its width difference (up pulse width less down pulse width) rose 1.10 to 1.11 times as fast as the offset, because the side that fired first ended its pulse 2 to 3 ps later than the other at ±30 ps. This attempt traced where that comes from and then tried a resize of the PFD.

## What was measured

We built a hand deck with the PFD and the pump driven as in `bench/pump_gain.sp` (buffered edges of the corner, trim 7, vctrl 0.575 V on a source, 12 settling cycles), with the feedback edge sliding at 1 ps over ±30 ps. The PFD ran from its own supply source so that its current could be read. Every internal node of the PFD and the four switch gates of the pump were saved, and each node's half-supply crossing was taken per cycle against the reference source's midpoint. A second run replaced the pump with the PFD's wire capacitors alone. A positive offset has the feedback edge late, so the up side fires first.

The slope of the width difference is fitted over 10 ps windows, as the row does.

| Run at tt | Windows centred within 5 ps of zero | Whole ±30 ps slide |
|---|---|---|
| PFD outputs, pump loads | 1.090 to 1.100 | 1.038 to 1.100 |
| Pump switch gates | 1.092 to 1.102 | 1.046 to 1.104 |
| PFD outputs, wire loads only | 1.079 to 1.089 | 1.031 to 1.089 |

The pump's switches add about 0.01 and are not the cause.

Crossing times at tt, in ps from the reference midpoint, for the up side (first column of each pair) and the down side:

| Node | −30 ps | 0 | +30 ps |
|---|---|---|---|
| ri, vi (input inverters, fall) | 31.7, 1.7 | 31.5, 31.5 | 31.7, 61.7 |
| a, b (trigger nands, rise) | 92.9, 62.7 | 92.7, 92.7 | 92.8, 123.1 |
| e, f (pulse start, fall) | 145.8, 115.5 | 145.3, 145.2 | 145.5, 175.8 |
| up, dn (rise) | 212.1, 182.3 | 211.6, 212.3 | 211.5, 243.0 |
| x (rise) | 218.9 | 225.9 | 246.2 |
| rd (fall) | 263.3 | 270.3 | 291.1 |
| e, f (pulse end, rise) | 318.0, 318.9 | 325.5, 325.1 | 347.2, 345.2 |
| up, dn (fall) | 389.2, 390.1 | 396.8, 396.2 | 418.6, 416.3 |

The error of each stage is the up time less the down time plus the offset, so that it is zero for a PFD that follows the offset exactly.

| Stage | Start, −30 / 0 / +30 ps | End, −30 / 0 / +30 ps |
|---|---|---|
| ri, vi | 0.03 / 0.00 / −0.02 | |
| a, b | 0.21 / 0.00 / −0.30 | |
| e, f | 0.38 / 0.07 / −0.26 | −0.96 / 0.42 / 1.90 |
| ep, fp | 0.59 / 0.10 / −0.44 | −1.12 / 0.40 / 2.06 |
| up, dn | −0.17 / −0.74 / −1.44 | −0.88 / 0.63 / 2.25 |
| upb, dnb | 0.90 / 0.21 / −0.60 | −1.24 / 0.33 / 2.05 |

## Analysis

The asymmetry sits in the output stage, at e and f.

- The input stage follows the offset within 0.03 ps, and a and b within 0.3 ps. d and h rise 0.6 ps apart and c and g fall 3.5 to 6 ps apart at every offset, after both pulses have ended, so the latches' release plays no part.
- x and rd are shared, so the reset reaches both sides at once. Yet e and f rise 2.9 ps further apart over the slide (−0.96 to +1.90 ps), which is 90% of the end error at up and dn (−0.88 to +2.25 ps). The output split adds only 0.2 to 0.3 ps to it.
- e settles slowly after it falls. Its tail decays with a time constant of about 45 ps, held up by the charge that the pass-gate node ep and the first inverter feed back while the up and upb drivers are still switching. At zero offset rd falls 125 ps after the late side's e. At that moment the late side's e is still 8 to 12 mV above ground and its ep 25 to 30 mV, while the early side's e sits about 10 mV below ground. e rises at about 16 mV/ps near half supply, so the late side's head start of about 20 mV ends its pulse 1.3 to 1.5 ps sooner.
- Each fall of e or f kicks rd down by 40 to 60 mV through the gate-drain overlap of the 9 µm reset pull-up, and the 2 µm pull-up in series with the hold device restores rd over about 100 ps. The late side's e therefore falls with rd 34 mV lower than the early side's (1.137 against 1.172 V at −30 ps), its stack is weaker, and its pulse starts 0.3 to 0.4 ps late at e and 0.6 to 0.7 ps late at up and dn. This start error gives about 0.03 of the slope near zero and the end error about 0.06.

Over the trials below the slope near zero followed the time T from the late side's e fall to rd's fall, at about −0.0025 per ps near T = 125 ps, and levelled off at about 1.03 beyond 170 ps. The pulse width at zero offset is close to T plus the delay from rd to e's rise, so T can be bought without a longer reset only by ending the pulse faster.

## What was tried

Every trial was a copy of the netlist on the hand deck at tt. The reset is the up width at zero offset, and the current is the PFD's mean supply current over the slide.

| Change from the netlist of this release | T (ps) | Reset (ps) | Slope near zero | Current (µA) |
|---|---|---|---|---|
| None | 125.0 | 185.2 | 1.090 to 1.100 | 185.4 |
| Pass gates of ep and fp doubled | 118.5 | 182.3 | 1.084 to 1.092 | 189.5 |
| rd pull-up 6 µm, hold device 12 µm | 135.7 | 197.5 | 1.059 to 1.069 | 189.3 |
| rd stack 7 µm (slower rd, longer reset) | 131.6 | 199.9 | 1.081 to 1.089 | 179.1 |
| e and f stacks 12 µm | 149.3 | 229.9 | 1.036 to 1.043 | 207.2 |
| Reset pull-ups 14 µm, rd stack 14 µm | 121.9 | 161.9 | 1.097 to 1.106 | 198.8 |
| The same, isolating nmos 0.6 µm | 160.9 | 202.8 | 1.044 to 1.048 | 199.5 |
| The trial with a 14 µm rd stack, 2 µm isolating pmos and 12 µm x pull-ups | 135.4 | 184.6 | 1.040 to 1.048 | 211.9 |
| The trial with a 10 µm rd stack, 1.1 µm isolating nmos and 2 µm isolating pmos | 128.4 | 184.1 | 1.049 to 1.057 | 198.9 |
| The trial (next table) | 131.1 | 183.6 | 1.043 to 1.052 | 201.3 |

The trial that was run on the row's deck keeps the reset and stays within 10% of the current:

| Devices | Before | Trial | Reason |
|---|---|---|---|
| xmap, xmbp (a and b pull-ups on the input) | 2 µm | 4 µm | a and b reach the rail sooner, so e and f start to settle earlier (a to e 52.6 to 41.1 ps) |
| xmep3, xmfp3 (reset pull-ups of e and f) | 9 µm | 14 µm | end the pulse faster (rd to e 55 to 50 ps), so the delay chain can fire later for the same reset |
| xmen3, xmfn3 (rd devices of the e and f stacks) | 8 µm | 12 µm | a smaller share of the stack's resistance for the device whose gate sags |
| xmrn, xmrn2, xmrn3 (rd stack) | 10 µm | 12 µm | the heavier load on rd |
| xmrp (rd pull-up on x) | 2 µm | 6 µm | holds rd against the kicks from e and f |
| xmrph (hold device in series) | 4 µm | 12 µm | twice xmrp, as before |
| xmra1n, xmrb1n (isolating inverters, nmos) | 1 µm | 0.9 µm | a later x, which brings the reset back to its former width |
| xmra1p, xmrb1p (isolating inverters, pmos) | 2 µm | 1 µm | the release edge is not timed, and this saves current |
| xmxp, xmxp2 (x pull-ups) | 12 µm | 8 µm | less gate load on ar1 and br1, less current |

## Figures

On the hand deck, with pump loads and vctrl 0.575 V:

| Corner | Slope near zero, before | Trial | Reset (ps), before | Trial | PFD current (µA), before | Trial |
|---|---|---|---|---|---|---|
| tt | 1.090 to 1.100 | 1.043 to 1.052 | 185.2 | 183.6 | 185.4 | 201.3 (+8.6%) |
| ss | 1.087 to 1.100 | 1.047 to 1.055 | 258.9 | 254.3 | 172.3 | 187.1 (+8.6%) |
| ff | 1.099 to 1.113 | 1.049 to 1.057 | 133.2 | 133.3 | 201.0 | 218.5 (+8.7%) |

With the trial the end error at e and f fell from −0.96 to +1.90 ps over the slide to −0.29 to +0.79 ps, and the start error at up and dn stayed at about 1.1 to 1.3 ps. rd at the late side's fall was still 37 mV lower than at the early side's.

On `bench/pump_gain.sp` at trim 7 (1 ps slide over ±50 ps, 10 ps windows, the pump table's DC currents of the corner), run by hand and measured with `pump_measure gain` as the blocks bench does:

| Corner, vctrl | pump_gain_min, before | Trial | pump_gain_max, before | Trial | Gain near lock, before | Trial |
|---|---|---|---|---|---|---|
| tt, 0.30 V | 0.940 | 0.927 | 1.152 | 1.106 | 1.026 | 1.006 |
| tt, 0.575 V | 0.936 | 0.936 | 1.130 | 1.091 | 1.100 | 1.061 |
| tt, 0.85 V | 0.866 | 0.847 | 1.103 | 1.060 | 1.044 | 1.001 |
| ss, 0.30 V | 0.989 | 0.979 | 1.139 | 1.103 | 1.033 | 1.012 |
| ss, 0.575 V | 0.975 | 0.959 | 1.112 | 1.075 | 1.090 | 1.045 |
| ss, 0.85 V | 0.896 | 0.881 | 1.064 | 1.020 | 1.014 | 0.967 |
| ff, 0.30 V | 0.893 | 0.881 | 1.184 | 1.140 | 0.976 | 0.943 |
| ff, 0.575 V | 0.912 | 0.894 | 1.179 | 1.138 | 1.092 | 1.058 |
| ff, 0.85 V | 0.832 | 0.820 | 1.142 | 1.095 | 1.087 | 1.037 |

The worst "before" figures of each corner agree with the CI run of this revision. The reset on this bench (pfd_reset) was 184.6, 258.0 and 132.7 ps before and 183.0, 253.5 and 132.9 ps with the trial at tt, ss and ff, so it grew by 0.2 ps at ff. The static offset moved by at most 1.4 ps.

## Conclusion

The row was missed, and the netlist of this release was kept. The trial brought the PFD's share near zero from 1.09 to 1.10 down to 1.04 to 1.06 at every corner and lowered `pump_gain_max` by 0.04 everywhere, but it is still 1.106 at tt, 1.103 at ss and 1.140 at ff at 0.30 V. The worst `pump_gain_low` of every corner fell by 0.01 to 0.02 (0.847, 0.881 and 0.820 at 0.85 V), which suggests that the PFD's excess had masked part of the down side's shortfall there. The reset also grew by 0.2 ps at ff.

What is left in the PFD is the settling of e and f against the reset, and the sag of rd when the first side fires. Ending the pulse from a node that has no slow tail, or driving the e and f reset devices from a stiff local copy of rd, could remove both without a longer reset, and neither was tried. The down side's shortfall at 0.85 V must be traced in the pump before a PFD fix can pass the low row.
