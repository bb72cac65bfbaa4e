# Test-mode oscillator pulled low by its own amplitude

In test mode `c2_test` puts a 15 uS res_high_po loss (G_T) on c2 beside a weak-inversion pair that gives the negative conductance (g_neg). Each cell was meant to scale as 1/R, so that g_neg/G_T would hold near 1.3 and the pair's tanh would set the swing on c2 to 40 to 60 mV.

**Seen in:** `resonator` at ff_hot (signoff sim, extracted core). After the trim at 27 C and 1.8 V the oscillator read 1.719 MHz at -40 C and 1.98 V, below the 1.76 MHz limit of oscillation_frequency. `testmode` read f_error_pct 7.2 % at ff_hot and 3.2 % at tt, with 143 and 124 mV of amplitude on c2.

## Cause

We split the current into c2 at the four corners of the row with development decks built from the resonator run folder (ff, schematic cells, trim code 1). Each part of c2's load went through its own 0 V source. AC injection into c2 gave the small-signal admittances. The fundamental of each current against the fundamental of c2 over the last 15 us of a 40 us transient gave the large-signal ones.

| point | iptat | g_neg | G_T | OTA loop on c2 | (g_neg + loop)/G_T | amplitude | AC peak | oscillation |
|---|---|---|---|---|---|---|---|---|
| 27 C, 1.8 V | 1.13 uA | 18.3 uS | 15.6 uS | -0.8 uS | 1.22 | 90 mV | 1.930 MHz | 1.897 MHz |
| -40 C, 1.62 V | 0.92 uA | 16.5 uS | 16.0 uS | -0.9 uS | 1.09 | 47 mV | 1.800 MHz | 1.781 MHz |
| -40 C, 1.98 V | 1.29 uA | 25.1 uS | 16.1 uS | -0.8 uS | 1.62 | 142 mV | 1.985 MHz | 1.718 MHz |
| 85 C, 1.62 V | 1.27 uA | 16.7 uS | 15.1 uS | -0.4 uS | 1.13 | 75 mV | 1.830 MHz | 1.816 MHz |
| 85 C, 1.98 V | 1.31 uA | 18.5 uS | 15.1 uS | -0.7 uS | 1.27 | 114 mV | 1.950 MHz | 1.920 MHz |

The ratio does not hold because iptat is not PTAT/R at the cold end. It rises 40 % between 1.62 and 1.98 V at -40 C and only 3 % at 85 C. The bias cell, not the test cell, sets this. At -40 C and 1.98 V g_neg reaches 1.6 G_T and the pair's tanh lets the swing grow to 142 mV. At steady state the pair gives only -14.8 uS, so it still sets the amplitude. The OTAs do not limit it. What they do is compress. DIF2 sees the full swing on c2 and INT2 about a third of it. Their effective gm falls with amplitude, and the frequency falls with it much faster than linearly. At -40 C and 1.98 V, cutting the fixed tail changed the amplitude and frequency as follows:

| tail (M7 W at L=4) | amplitude | oscillation | shift from AC peak |
|---|---|---|---|
| 2.8 (1.4 iptat) | 142 mV | 1.718 MHz | -13 % |
| 2.3 | 100 mV | 1.901 MHz | -4.2 % |
| 2.0 | 69 mV | 1.964 MHz | -1.1 % |

The loss divider does pull c2 toward 0.64 vdd, but the pair stays balanced. DIF2 integrates any difference between c2 and a2, so c2 sits within 2 mV of vcm at every point. The divider's current lands instead as an offset of -37 to +67 mV on INT2's input (i2 against vcm). With the divider returned to a fixed 1.147 V at -40 C and 1.98 V, the AC peak moved only from 1.985 to 2.008 MHz and the oscillation from 1.718 to 1.732 MHz. So the offset is a minor term.

A tanh limiter cannot cover g_neg/G_T from 1.09 to 1.62 and keep 40 to 60 mV. Reducing the tail enough to do so at -40 C and 1.98 V leaves g_neg below G_T at -40 C and 1.62 V.

## Fix

The pair's tail is now split. A fixed half of iptat (M7) is joined by a steered part of up to 1.9 iptat (M11), which a small amplitude loop sets:

- The detector pair M14 (gate c2) and M15 (gate vcm) shares a 0.4 uA tail (M16) with 2.9 pF on the common source rs. That capacitor holds rs over a cycle, so M15's current falls as the swing on c2 grows (1/(1 + I0(A/nU_T)) of the tail with rs fully held).
- M15 sinks from agc and the M18 and M19 mirror sources 3/8 of the detector tail into it. C2 (2 pF) integrates the difference.
- agc steers M11's current between the pair (M12, gate on iptat) and vdd (M13, a quarter of M12's width). A high agc takes current away from the pair.
- In normal mode M20 holds agc on iptat, so every start begins with most of M11's current in the pair. While c2 is still, M15 carries more than the reference, agc falls and the tail grows. A sample that starts slowly therefore gets more g_neg, not less.

The detector is biased in both modes, so its gate loads c2 alike for the notch and the oscillator. Every current of the loop is a ratio of iptat, so its drift over supply only moves the loop's speed. The amplitude now follows nU_T alone and lies near 55 mV from -40 to 85 C.

## Attempts

Each row is a development transient at ff, trim code 1, schematic cells, at the point named.

| attempt | result |
|---|---|
| detector current stolen from the iptat node through an NMOS on agc, 1 pF | the 2 MHz ripple on agc was 87 mV peak to peak and modulated the tail. 108 mV and 1.863 MHz at -40 C, 1.98 V |
| steal device replaced by a second tail on agc, unbounded | at -40 C, 1.62 V the detector drew no current for 1.5 us after test_en rose. agc ran to 1.59 V, the tail to 16 uA, and c2 latched at 0.21 V |
| bounded steering pair, detector read through PMOS diodes | at -40 C, 1.62 V the PMOS diodes need 1.1 V. That left the detector 55 mV of drain voltage, so it could not rectify and the swing grew to 136 mV (1.28 MHz) |
| detector drain straight onto agc, reference 3/7 of its tail | regulated at 22 to 27 mV, but the margin over the detector's rest share was under 0.03 |
| reference 3/8 | 49 mV at -40 C (1.62 and 1.98 V) and 51 mV at 27 C, but dead at 85 C, 1.98 V. There rs sits at 0.62 V and M15 had 35 mV of drain voltage |
| reference 3/10 | 46 mV at 85 C, 1.98 V, but 77 mV and -4.2 % at -40 C, 1.62 V |
| reference 3/8, M14 and M15 at W=2, M13 a quarter of M12 (as built) | 55 to 60 mV at all three, settled by 10 to 15 us |

With the built cell the same decks read:

| point | amplitude | AC peak before | oscillation |
|---|---|---|---|
| -40 C, 1.62 V | 55.5 mV | 1.800 MHz | 1.769 MHz |
| -40 C, 1.98 V | 55.3 mV | 1.985 MHz | 1.969 MHz |
| 85 C, 1.98 V | 60.1 mV | 1.950 MHz | 1.938 MHz |

## Results

| bench and corner | command | before | after |
|---|---|---|---|
| resonator, ff_hot, f_osc at -40/1.62, -40/1.98, 85/1.62, 85/1.98 | `signoff sim signoff/resonator.toml resonator --corner ff_hot -j 2 --out build/sim/res_ff_agc` | 1.830, 1.719, 1.800, 1.895 MHz (trim 2) | 1.853, 2.041, 1.806, 1.916 MHz (trim 2), row met |
| resonator, tt, same points | `signoff sim signoff/resonator.toml resonator --corner tt -j 1 --out build/sim/res_tt_agc` | 1.943, 1.896, 1.800, 1.877 MHz (trim 6) | 1.994, 2.206, 1.807, 1.891 MHz (trim 6), row met |
| testmode, tt | `signoff sim signoff/sylna.toml testmode --corner tt --samples 0 -j 1 --out build/sim/tm_tt_agc` | f_error_pct 3.20 %, amp_error_20us_pct 0.21 %, 124 mV | f_error_pct 2.32 %, amp_error_20us_pct 0.82 %, 57.8 mV |
| testmode, ff_hot | `signoff sim signoff/sylna.toml testmode --corner ff_hot --samples 0 -j 1 --out build/sim/tm_ff_agc` | f_error_pct 7.16 %, amp_error_20us_pct 0.14 %, 143 mV | f_error_pct 6.08 %, amp_error_20us_pct 0.40 %, 62.9 mV |

The before figures come from the same commands with `_base` in place of `_agc` in the output folder, run on the parent commit. The middle resonator's core is simulated from its extraction and every other cell from its schematic.

At ff_hot the oscillator still sits 6.1 % below the notch at 85 C and 1.98 V, although the amplitude now moves it by less than 1 %. The rest of that gap lies between the test-mode loop and the normal-mode notch, so test_frequency at ff_hot stays open.

The amplitude no longer hides how the small-signal resonance moves with supply at the cold end. At tt and -40 C the oscillation now rises from 1.994 MHz at 1.62 V to 2.206 MHz at 1.98 V, 1.5 % inside the upper limit. ss_cold has not been run with the loop and is the corner to check next, together with the 12 mismatch samples of testmode.

## Since

The ss_cold run came after this note and needed two more changes. Every ss bench first stopped at its operating point, because M16 and M17 at W=0.42 L=20 hit a gap in the ss model (ss_nfet_no_operating_point.md). They are now W=0.5. Then the loop rang for about 20 us at ss_cold, -40 C and 1.62 V, and amp_error_20us_pct read 11.8 % (run `build/sim/g2_testmode_ss_cold`). A 0.5 MOhm res_high_po (R3) under C2 adds a zero, and a development transient at code 14 then read 0.7 %. With the vbn_s filters of vbp_sink_headroom.md as well, the CI run of commit 7aa17a8 reads f_error_pct 2.42 % at tt, 2.18 % at ff_hot and 8.21 % at ss_cold, and amp_error_20us_pct 0.70 % at worst. The resonator bench meets oscillation_frequency at tt and ff_hot in that run and misses it at ss_cold, 85 C (ota_headroom_hot.md).
