# Crossings of the corners

The sign-off corners pair slow devices with cold, low supply and high passives (ss_cold), and fast devices with hot, high supply and low passives (ff_hot). A part can also land on the crossings of those ranges, so each block's shortest bench was run once outside CI at four more corners, defined in `benches/crossings.toml`:

| corner | devices | supply | temperature | res and cap |
|---|---|---|---|---|
| ss_cold_high | ss | 1.98 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 85 C | low |
| ss_rc_low | ss | 1.62 V | -40 C | low |
| ff_rc_high | ff | 1.98 V | 85 C | high |

Each run is `signoff sim benches/crossings.toml BENCH --corner ss_cold_high,ff_hot_low,ss_rc_low,ff_rc_high`, on the schematic cells. The run folder is given for each block.

## Results

| block | bench | figure | ss_cold_high | ff_hot_low | ss_rc_low | ff_rc_high | run |
|---|---|---|---|---|---|---|---|
| bias | `startup`, 1 and 100 us ramps | I_ref (uA), limit 4 | 7.25 | 15.85 | 10.38 | 9.07 | `build/sim/crossings_blocks` |
| bias | `bias_dc` | vcm (V) | 1.143 | 1.215 | 1.193 | 1.084 | `build/sim/crossings_blocks` |
| TIA | `tia_stb` | least phase margin over the codes (deg), limit 45 | 71.6 | 81.6 | 60.0 | 75.1 | `build/sim/crossings_tia2` |
| input stage | `input_stb` | least phase margin over the codes (deg), limit 45 | 50.3 | 52.3 | 56.5 | 49.0 | `build/sim/crossings_tia2` |
| ADC sampler | `sampler` | tracking error (mV) | 0.36 | 0.41 | 0.39 | 0.40 | `build/sim/crossings_blocks` |
| squarer | `squarer` | period at 2 MHz (ns) and duty (%) | 500.0, 49.7 | 500.0, 49.5 | 500.0, 49.6 | 500.0, 49.6 | `build/sim/crossings_blocks` |
| OTA | `ota_dc` at codes 0 and 15 | least vds - vdsat at code 0 (mV) | 57.4 | 61.2 | 80.2 | 72.6 | `build/sim/crossings_ota_dc` |

## What the crossings found

The TIA lost its margin at the low trim codes on three crossings (26.1 degrees at ss_rc_low, code 0) while it still took its bias from the trimmed mirror. Its bias and the input stage's now come from I_ref, and the TIA row above is from the run after that change (doc/failures/tia_starved_at_low_trim.md). `tia_stb` and `input_stb` print the margin at all sixteen codes, so the rows in CI hold this case at the sign-off corners.

At ff_hot_low the PMOS cascode of each output copy (M2 of `ota_output`) used to sit 20 mV into triode at code 0, because vbpc followed vdd while the Vgs-multiplied vcm of 1.22 V left 0.40 V for the two PMOS devices at 1.62 V. vbpc is now referred to vcm and the fold cascodes have a line of their own (doc/failures/ota_headroom_hot.md), and the OTA row above is from the run after that change. Code 15 leaves several devices out of saturation at every crossing, as at the sign-off corners, because no corner trims that high.

On slow devices with low passives the trimmed channel misses two rows. Its gain at 8 MHz falls more than 1 dB below the 100 kHz gain at 1.62 V, and its notch rises above 2.24 MHz at -40 C and 1.98 V, because the test-mode oscillator there sits more than 3 % below the notch at the trim point and the trim lands high. The 8 MHz loss is the OTAs' excess phase on slow devices against smaller capacitors, and no trim code mends it. The attenuation at 2.0 MHz meets its row at every point that was run. The part was trimmed through the code at 27 C and 1.8 V as the datasheet trims, and its trim reads and its response from the mixer's current to out were run. None of its other benches were run. Both misses are listed in signoff/pending (crossing_rc_low).

The whole channel was not run on fast devices with high passives (ff_rc_high). ss_cold_high and ff_hot_low pair devices with passives as ss_cold and ff_hot do. Of the whole channel's benches in CI only `notch` reaches their temperature and supply, at ss_cold and ff_hot. The others run once at each corner's own supply (`supply` at tt alone), so they were not run at those two crossings.
