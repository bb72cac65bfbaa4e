# Output copies carried 3 uA of offset into the TIA

**Seen in:** the operating point of the notch at tt with ideal bias and an ideal virtual ground at out (development run). The INT3 and DIF3 +out copies together sank 3.2 uA, which is 0.64 V across the TIA's 200 kOhm. The passband gain was also 0.4 dB off, and the gain at 8 MHz was 4 dB low.

**Cause:** the cross branch, an NMOS copy of a fold diode feeding a PMOS diode, was not cascoded. Its NMOS copy saw 0.6 V where the fold diode sees 0.2 V, and its PMOS diode saw 1.1 V where every PMOS output copy sees 0.6 V. With L=0.5 devices each mismatch is several percent, and the push and pull halves of every output no longer cancelled.

**Fix:** both halves of each cross branch are cascoded with the same vbnc and vbpc as the outputs, so every copy works at the drain voltage of the device it copies. The offset into the TIA fell to 0.22 uA and the passband gain to within 0.1 dB of 0.5. This takes the PMOS diode's branch above the one-NMOS-device rule of the plan. It fits at tt and is the first thing to recheck at ss_cold.
