# drift_low and drift_high, first attempt

The rows hold the locked control voltage within 0.30 to 0.85 V after a band calibration at one temperature extreme and a drift to the other, in both orders, for targets from 6.20 to 6.50 GHz in 10 MHz steps. They are figures of the loop model, run by the blocks bench at each corner on that corner's own tables.

## What was run

The model's `drift` command ran its 31 targets in both orders at tt and ff. Each run goes through the whole start-up sequence of the controller to LOCKED at one extreme, ramps the temperature to the other at 8.25 °C/µs, and averages vctrl over 64 reference cycles at the end. The bias block's varactor bias is the one designed for the first release, which follows the varactor's threshold.

## Figures

| Corner | drift_vctrl_min_v | drift_vctrl_max_v | Tank movement, -40 to 125 °C |
|---|---|---|---|
| tt | 0.376 | 0.825 | about 65 MHz |
| ff | 0.245 | 0.951 | about 110 MHz |

At ff, calibrating at 125 °C misses on 20 of 31 targets and calibrating at -40 °C on 11. Wherever the far end stays inside the tuning tables, the locked vctrl matches the tables' own lock voltage to 0.2 mV, so the figures follow from the tables and not from the model's loop.

## Conclusion

The tank runs faster when hot at every corner, and the varactor bias over-corrects the varactor's threshold (about -0.75 mV/K where the tuning curve needs 0 to -0.4 mV/K), most of all at ff. The next attempt is a smaller temperature coefficient of vvar in the bias block, judged by these rows at every corner.
