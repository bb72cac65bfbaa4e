* Behavioural stand-in of the channel, for the tests of sylna/bench.py only.
* It is built from ideal sources, a switch and B-sources, so it must never be
* included in a product bench.

.subckt channel vdd vss iin out hold clk32 test_en trim0 trim1 trim2 trim3 clk_osc c2probe
+ params: f6=2.0e6 offset_pct=0 dead=0 tempco=0 supply_coeff=0 hd2=0 idd=0.6m
+ amplitude=50m rise_us=2 rin=1m ripple=0 whole=1 whole_dead=0 whole_offset_pct=0
+ fold1_pct=0 fold2_pct=0

* input held at 0.9 V behind rin, its current into a 100 kohm transimpedance
vsense iin input dc 0
rinput input held {rin}
vinput held vss dc 0.9
fsense vss u vsense 1
ru u vss 100k

* trim code, and the notch frequency in MHz
btrim code vss v = (v(trim0,vss) > v(vdd,vss)/2) + 2*(v(trim1,vss) > v(vdd,vss)/2)
+ + 4*(v(trim2,vss) > v(vdd,vss)/2) + 8*(v(trim3,vss) > v(vdd,vss)/2)
itemp vss tsense 1m
rtemp tsense vss 1k tc1={tempco}
bfreq freq vss v = {f6/1e6}*pow((2.5 + v(code,vss))/8.5, 0.4)*v(tsense,vss)*(1 + {supply_coeff}*(v(vdd,vss) - 1.8))

* second-order notch (Q = 0.4) as a gm-C state-variable loop
cx1 x1 vss 1p
cx2 x2 vss 1p
bx1 vss x1 i = 6.283185307e-6*v(freq,vss)*(v(u,vss) - 2.5*v(x1,vss) - v(x2,vss))
bx2 vss x2 i = 6.283185307e-6*v(freq,vss)*v(x1,vss)
bnotch y vss v = v(u,vss) - 2.5*v(x1,vss)
* ripple is a sustained 50 MHz ring on out
bout out vss v = 0.9 - v(y,vss)*(1 + {hd2}*v(y,vss)) + {ripple}*sin(3.14159265e8*time)

* sampler and pin loads
ssample out hold clk32 vss sampler
chold hold vss 0.5p
cclk32 clk32 vss 20f
ctest test_en vss 20f
.model sampler sw vt=0.9 vh=0.05 ron=1k roff=1e12

* supply current
bsupply vdd vss i = {idd}*v(vdd,vss)/1.8

* Test mode: a phase accumulator in cycles and a first-order envelope. The
* 1e15 ohm leak only gives the phase node a DC path.
benable enable vss v = (1 - {dead})*(1 - {whole*whole_dead})*(v(test_en,vss) > v(vdd,vss)/2)
bphase vss phase i = 1e-6*v(enable,vss)*v(freq,vss)*(1 + {offset_pct}/100)*(1 + {whole*whole_offset_pct}/100)
cphase phase vss 1p
rphase phase vss 1e15
benvelope vss envelope i = {1e-12/(rise_us*1e-6)}*({amplitude}*v(enable,vss) - v(envelope,vss))
cenvelope envelope vss 1p
bc2 c2probe vss v = 0.9 + v(envelope,vss)*sin(6.283185307*v(phase,vss))
bsquarer clk_osc vss v = v(enable,vss)*v(vdd,vss)*(0.5 + 0.5*tanh(8*sin(6.283185307*v(phase,vss))))

* DIF2's fold sides under the schematic core's names, 17 mV at rest, each
* swinging its own share with the envelope
bswing swing vss v = v(envelope,vss)/{amplitude}*sin(6.283185307*v(phase,vss))
xnotch swing vss stand_in_notch fold1_pct={fold1_pct} fold2_pct={fold2_pct}
.ends channel

.subckt stand_in_notch swing vss params: fold1_pct=0 fold2_pct=0
xresonator swing vss stand_in_resonator fold1_pct={fold1_pct} fold2_pct={fold2_pct}
.ends stand_in_notch

.subckt stand_in_resonator swing vss params: fold1_pct=0 fold2_pct=0
xcore swing vss stand_in_core fold1_pct={fold1_pct} fold2_pct={fold2_pct}
.ends stand_in_resonator

.subckt stand_in_core swing vss params: fold1_pct=0 fold2_pct=0
xdif2 swing vss stand_in_fold fold1_pct={fold1_pct} fold2_pct={fold2_pct}
.ends stand_in_core

.subckt stand_in_fold swing vss params: fold1_pct=0 fold2_pct=0
be1 e1 vss v = 17m*(1 + {fold1_pct/100}*v(swing,vss))
be2 e2 vss v = 17m*(1 - {fold2_pct/100}*v(swing,vss))
.ends stand_in_fold

* Test-mode core of the trim reads: the same part with its whole-channel
* parameters off and clk32 grounded.
.subckt test_core vdd vss test_en trim0 trim1 trim2 trim3 clk_osc c2probe
xpart vdd vss iin out hold vss test_en trim0 trim1 trim2 trim3 clk_osc c2probe channel whole=0
.ends test_core
