# Notch and oscillator part at ss_cold

**Seen in:** `testmode` at ss_cold (signoff sim, schematic). The first channel trimmed to code 15 and read f_error_pct 15.2 %, with the notch at 2.268 MHz and the oscillator at 1.92 MHz. The `trim_sweep` review bench at ss_cold, -40 C and 1.62 V gave a notch-to-oscillator ratio of 0.99 to 1.00 from code 5 to code 14 and 1.18 at code 15 on that design.

**Cause:** at -40 C the stopband splits into two nulls, 8 % apart at low codes and 16 % apart at code 13, and the notch bench reports whichever is deeper. At code 15 of the first channel the response stayed within 1.5 dB from 1.9 to 2.27 MHz, with minima near 1.94 and 2.27 MHz (development AC runs), so the reported notch jumped to the upper null while the oscillator stayed near the lower one. No OTA device was out of saturation there (the least margin was the tail's 21 mV). The gated copies and the section bias line pass their levels through NMOS devices that sit below threshold at ss_cold (0.81 V from gate to source on the copy's pass device against a threshold of 0.985 V). Driving their gates from 2.4 V moved the reported notch to 1.986 MHz, but so did widening the section pass device alone, and neither changed the response by more than 3 dB, so they tip the balance between the two nulls rather than cause them. Three more suspects left the nulls at 2.09 and 2.42 MHz at code 13 of the new trim: the first channel's vcm and cascode lines, a fold ratio of 1.25 instead of 1.5, and half the fold-source degeneration. The split follows the input current's path into A1. With the input stage's A1 copy (ob) held at a fixed level instead of driving a1, a single null remains, at 1.64 MHz at code 6 and 2.15 MHz at code 13, while holding its i1 copy leaves the split (development AC runs). The input stage's output devices keep 38 mV or more over vdsat at code 13, so this is not a saturation loss either. At tt the same bench sees one null at 2.014 MHz at code 6.

**Fix:** the split comes from the shared VCM line and is mended in shared_vcm_split.md. Before that fix, after the new trim and headroom, `trim_sweep` at ss_cold finds both nulls at every code from 2 up, within 0.6 dB of each other. Up to code 11 the oscillator sits within 0.3 % of the lower null, and the upper null is the deeper one from code 10 up. From code 12 the oscillator also falls away from the lower null (4 % below it at code 13 and 14 % at code 15), where the sink that sets vbp leaves saturation (`ota_dc`). The ss_cold part trims to code 13, so `testmode` reads f_error_pct 16.1 % and `notch` reads 2.40 MHz at -40 C and 1.62 V.
