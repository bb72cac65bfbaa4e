# Resonator core layout

resonator_core holds INT2 and DIF2 of the middle resonator with all thirteen output copies, C_L2 and C_C2. RES2, the A2 damper and the test cells stay in `netlist/resonator.spice`, which instantiates the core. The LVS source is `xschem/resonator_core.sch`, and `layout/resonator_core.tcl` draws the layout in Magic from the kit's device generators with explicit wires. `make layout` writes `build/layout/resonator_core.gds` and redraws `doc/plots/resonator_core.png`.

![resonator_core](../doc/plots/resonator_core.png)

## Floorplan

The script draws three row cells once: the OTA core (`ota_core`), a plain output copy (`ota_output`) and a gated copy (`ota_output_gated`). Each is a single row of devices, every one with its own guard ring, and the PMOS of a row share one n-well. Gates leave the row upwards and sources, drains and rings downwards, on metal1 stubs, to a channel of metal2 tracks on each side. A net that has terminals in both channels, and every port of the cell, gets a vertical metal3 line. The ports leave through the lower edge of the cell.

INT2 and its five copies form the upper row of the block. DIF2 and its eight copies form the lower row, mirrored so that its pins face up. Two channels of shared tracks lie between the rows, one for each row, and short metal3 joiners at the left end tie a net's two tracks. The copies onto i1, a1, i3 and a3 sit at the left end of both rows in the same order, so each of these nodes is one straight metal3 line from the upper copy to the lower one, with no tracks at all. Inside a copy the output takes the outermost track, and its metal3 has a free slot on each side. The A and I nodes set the ladder's gain at 8 MHz, so they are kept as light as the rows allow. In each OTA the input pair and the tail are at the end next to the pins, and the pair is drawn as A B B A halves of W=1 between two dummies tied to vss.

Every NMOS mirror device has a res_high_po of about 10 kOhm (W=0.35, L=10.8) between its source and vss, four in each OTA core and one in every output copy. They stand upright at the right end of their row, beside the two that degenerate the PMOS tail sources in each OTA core. They would make the rows more than twice as tall as the MOSFETs, so the row's tracks are placed from the MOSFETs alone and cross the resistors' bodies on metal2. A resistor reaches only about 1 um past the outermost track. Its end stubs are as wide as a via, because a track that ends beside the end contact otherwise leaves a metal1 notch under the 0.14 um spacing. Lying flat, the same resistors made the core 412 um wide and 94902 um² in area (build/sim/l2_drawn1), and standing them up with the tracks clear of them still cost 57325 um² and added about 4 fF to each A and I node (build/sim/l2_drawn2).

The fold cascodes of both OTA cores take their gates from a track of their own, vbpf, beside vbpc, which now serves the output cascodes and the PMOS mirror diodes' cascodes alone. Each gated copy switches its two cascode gates (an NMOS pass from vbpc, a PMOS pass from vbnc, and a park device at each rail), while its mirror devices take gp and gn straight from the channel like every other copy, so no switch sits on a mirror gate (doc/failures/gated_copy_gate_pass.md).

Every size comes from the table at the top of the script. LVS compares each device with the OTA schematics, so a resize of the OTA fails LVS until the table follows it.

## Capacitor array

C_L2 and C_C2 are 44 and 5 units of 11.99 um in a 7 by 7 array with a ring of dummies, 81 units in all. C_C2 takes the centre and the four diagonal neighbours of the centre, so both capacitors share the centroid. Each column has a metal4 track for i2 in the gap to the left of its plates, which runs down to a bar below the array, and one for c2 between the plates and the bottom-plate contacts, which runs up to a bar above it. A dummy's top plate is strapped to a bottom-plate contact beside it. One metal3 sheet joins all bottom plates to vss.

The unit and the counts are set by the extracted totals, not by the device values. Magic finds about 1.1 fF per um of plate side between the top and bottom plates on top of the kit's model, and the tracks and bars add a part that does not grow with the unit count (see `doc/failures/mim_fringe_extracted.md`). A `--schematic` simulation therefore sees C_C2 12 % and C_L2 6 % smaller than the drawn core.

| capacitor | units | device | fringe and wiring | extracted | wanted |
|---|---|---|---|---|---|
| C_L2 (i2) | 44 | 13.05 pF | 0.888 pF | 13.94 pF | 13.90 pF |
| C_C2 (c2) | 5 | 1.483 pF | 0.211 pF | 1.694 pF | 1.691 pF |

## Results

The drawn checks come from `signoff run signoff/resonator.toml --only lock,drc,lvs,pex,faults -j 2 --out build/sim/l2_drawn`, on the degenerated OTA. The capacitances are sums over the extracted netlist of that run (build/sim/l2_drawn/netlists/resonator_core.spice), each with everything it couples to.

| check or figure | result |
|---|---|
| DRC, Magic and KLayout | no violation |
| LVS | 128 devices and 16 ports match |
| area | 52341 um² (234 by 224 um) |
| wiring capacitance (pex) | 2214 fF |
| a2 | 22.7 fF |
| c2, besides C_C2 | 211 fF, of which about 65 fF is the fringe of its five units |
| i2, besides C_L2 | 888 fF |
| i1, a1, i3, a3 | 14.0 to 14.1 fF each |
| mirror gates (gn1, gn2, gp1, gp2 of both OTAs) | 49 to 77 fF each |
| planted fault c2_unit_open | caught by LVS |

After the fold cascodes took their own vbpf track and the gated copies their cascode-gate switches, the clean-clone CI run of commit 57eb2a5 read DRC and LVS clean (145 devices in netgen's count, 17 ports), 55118 um² (243 by 227 um) and 2322 fF of extracted wiring, and the planted fault was still caught by LVS.

The core on the first OTA gave 50437 um², 2121 fF of wiring, 21.3 fF on a2 and 13.3 to 13.4 fF on the A and I nodes (build/sim/resonator_drawn). The difference comes from the 20 mirror resistors and the tracks they add to every row cell.

The channel runs on the extracted core because resonator_core has its layout key in `signoff/sylna.toml`. The notch bench was run at tt, 27 C and 1.8 V with `signoff sim signoff/sylna.toml notch --corner tt --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/sim/l2_notch`. The first OTA's column is the drawn core before the mirror resistors (build/sim/layout_notch_extracted7).

| figure at tt | degenerated OTA, extracted core (build/sim/l2_notch) | first OTA, extracted core |
|---|---|---|
| attenuation at 2.0 MHz | 53.88 dB | 53.93 dB |
| notch frequency | 1.964 MHz (trim code 266) | 1.999 MHz (trim code 263) |
| gain at 0.5 MHz | +0.02 dB | -0.01 dB |
| gain at 8 MHz | -0.76 dB | -1.02 dB |

The gain at 8 MHz is now inside its 1 dB limit at tt on the extracted core, where the first OTA missed it by 0.02 dB (`doc/failures/extracted_8mhz_gain.md`). Only tt was run, so the corners where the schematic misses it are not known for the drawn core.

The test-mode row of `signoff/resonator.toml` trims the channel once at 27 C and 1.8 V and then reads the oscillation of the drawn resonator at the ends of the temperature and supply range (`signoff sim signoff/resonator.toml resonator --corner tt -j 2 --out build/sim/l2_res`).

| temperature | supply | oscillation frequency | code |
|---|---|---|---|
| -40 C | 1.62 V | 1.868 MHz | 274 |
| -40 C | 1.98 V | 1.872 MHz | 273 |
| 85 C | 1.62 V | 1.779 MHz | 288 |
| 85 C | 1.98 V | 1.868 MHz | 274 |

Every point is inside 1.76 to 2.24 MHz, but 85 C at 1.62 V is only 1.1 % above the lower limit. The ss_cold and ff_hot corners of that row were not run.

At 27 C and 1.8 V the test-mode oscillator runs at 1.926 MHz, 1.91 % from the notch, with its amplitude within 0.94 % of final at 20 us and the code within 0.005 counts (`signoff sim signoff/sylna.toml testmode --corner tt --at temp=27 --at vdd=1.8 --samples 0 -j 1 --out build/sim/l2_testmode`). On the first OTA the drawn core gave 2.54 % (build/sim/layout_testmode2).

After a 1 uA step the ladder settles to 0.029 mV of ripple 20 to 25 us later (`signoff sim signoff/sylna.toml ladder_stb --corner tt --samples 0 -j 1 --out build/sim/l2_ladder_stb`, limit 1 mV). The first OTA gave 0.0046 mV on the drawn core (build/sim/layout_ladder_stb3).

