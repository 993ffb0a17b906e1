# calla-sink

calla-sink is the photocurrent front end of a wrist-worn pulse-oximetry chip in SKY130. A photodiode drives the summing node IN of a resistive-feedback transimpedance amplifier. A binary-weighted, source-degenerated current sink removes up to 7 uA of ambient and LED DC in 1 uA steps, so that only the pulsatile residual (2 uA peak) reaches the 200 kOhm feedback resistor. OUT rests at VCM (0.80 V) and moves by -200 kOhm times the residual. The IP runs from 1.71 V to 1.89 V over -20 C to 70 C.

At full code the sink sets the noise floor. Each unit is an nfet_01v8 of 160 um2 above a 400 kOhm res_high_po source resistor, so MOS flicker noise is divided by (1 + gm*Rss)^2 while the resistor's thermal noise passes through. The seven units share one gate line driven by a reference leg of seven identical cells fed directly by the bench current ISINK, with no filter and no mirror in the path.

```
 photodiode               tia_feedback (Rf 200 kOhm || Cf 10 pF, Rinj 1 MOhm)
 30 pF || 1 GOhm     +-------------[ Rf || Cf ]--------------+
 Iph --------------->| IN                                    |
                     +--------------(-) tia_opamp -----------+---> OUT ---> 2 pF
                     |        VCM --(+)      ^ pbias         |
 VTEST --[Rinj]--[T]-+  T: test_mux          |     test_mux -+---> TPAD
                     |                  bias_mirror <-- IBIAS
                     +<-- cancel_steer <-- d0..d6 -- cancel_array, 7 units
                          ^ SEL[2:0], HALF  ^ d7               ^ VG
                          | DUMP = VDD      +---- half_unit ---+
                          |                                    |
 ISINK (7 uA) ------------|--------------------> cancel_array, 7-cell reference leg
                          |
 CLK, RST_N, CODE[2:0], --> calla_ctrl --> TSER, TSHUNT, TOUT, TEST_ON
 TEST_REQ, SEARCH, BEAT      ^       |  --> BUSY, VALID, FOUND[2:0]
                         CMP |       | STROBE
                             +-- search_cmp <-- OUT, VCM
```

calla_ctrl can find the code itself. A successive approximation from bit 2 down sets each trial code c as c - 1 units plus the half unit, and search_cmp reads OUT against VCM on a strobe. With BEAT low one strobe decides each trial and the search takes 99 us. With BEAT high a majority of 64 strobes, 2^15 cycles apart, decides it, so the code follows the median of a pulsing light.

The datasheet, with the host's pin requirements, the controller's timing, the electrical characteristics over corners and mismatch, the typical curves and the model, is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Results

The figures below come from `signoff run signoff/calla_sink.toml`, in which all eight analog blocks (cancel_array, cancel_steer, half_unit, tia_opamp, tia_feedback, bias_mirror, test_mux and search_cmp) are simulated as extracted from their layouts (capacitance only), and the wires between them keep the top cell's estimated loads. ISINK comes from the datasheet's application circuit (datasheet section 2.1, and section 1.9 below). The last column names the extracted blocks behind each figure. The ratio bench holds cancel_array alone, and the leakage bench holds test_mux with tia_feedback, both extracted. Each is the worst over the corners tt, ss_cold and ff_hot, and over 30 fixed-seed mismatch samples where the row has them.

| figure | limit | worst | where | extracted |
|---|---|---|---|---|
| unit-to-reference ratio error | at most 3 % | 0.43 % | ss_cold, mismatch | array |
| input noise, 1 Hz to 20 kHz, CANCEL=7 | at most 250 pA | 142.8 pA | ff_hot | all eight blocks |
| input noise with the ISINK source's own noise | at most 250 pA | 186.6 pA | ff_hot | all eight blocks |
| THD, 1 kHz, 2 uA peak over 5 uA, CANCEL=5 | at most -60 dBc | -112.6 dBc | ff_hot | all eight blocks |
| THD with 4.5 or 5.5 uA of DC at CANCEL=5 | at most -60 dBc | -103.7 dBc | ss_cold | all eight blocks |
| TIA phase margin, CANCEL=0 and 7 | at least 55 deg | 72.3 deg | ff_hot | all eight blocks |
| TIA phase margin in test mode, tester on TPAD | at least 55 deg | 76.1 deg | ff_hot | all eight blocks |
| closed-loop bandwidth | at least 40 kHz | 63.8 kHz | ss_cold | all eight blocks |
| test-switch leakage into IN | at most 100 pA | 0.38 pA | ff_hot | test mux and feedback network |
| supply current, ISINK and IBIAS included | at most 160 uA | 90.6 uA | tt | all eight blocks |
| residual transimpedance at tt | 196 to 204 kOhm | 199.7 kOhm | tt | all eight blocks |
| residual transimpedance | 160 to 240 kOhm | 177.2 kOhm | ff_hot | all eight blocks |
| output offset, CANCEL=7 with 7 uA | within 100 mV | -7.3 mV | ss_cold | all eight blocks |
| output offset from an operating point | within 100 mV | -13.3 mV | ss_cold, mismatch | all eight blocks |
| VDD - VG left to the host's ISINK source | at least 0.5 V | 0.570 V | ss_cold, mismatch | array |
| VCM span with transimpedance within 1 % | at least +/-50 mV | +/-270 mV | ff_hot | all eight blocks |
| start-up after a 10 us supply ramp, calla_ctrl reset through it | at most 2 ms | 0.033 ms | ss_cold | all eight blocks |
| test-mode ratio with the test pins held | 0.196 to 0.204 V/V | 0.1990 V/V | ss_cold, mismatch | all eight blocks |
| Rf/Rinj of the feedback network alone at DC (signoff/tia_feedback.toml) | 0.196 to 0.204 V/V | 0.2005 V/V | ss_cold, mismatch | feedback network |
| time S1 and S3 conduct together, entry and exit | 0 ns | 0 ns | every corner | all eight blocks |
| model against transistor noise, CANCEL=7 | within 1.5 dB | 0.038 dB | ff_hot | model; all eight blocks |
| model dynamic range on a PPG record (stretch) | at least 78 dB | 79.9 dB | ff_hot | model; all eight blocks |
| calla_ctrl logic bench failures and unknown outputs after reset | 0 | 0 and 0 | Icarus | none (RTL) |
| calla_ctrl route violations, and setup and hold slack with a 5 % derate | no violation, no negative slack | 0 violations, 744.3 ns setup, 0.210 ns hold | slow and fast Liberty | routed controller |

The project's own rows for the search, supply rejection, the model and the drawn blocks are given in the following table, from the same run. The rows that name a block's own configuration come from that configuration's sign-off run.

| figure | limit | worst | where | extracted |
|---|---|---|---|---|
| search residual, fast mode, steady light from 0 to 7.5 uA | within 0.7 uA | 0.5 uA | every corner, 7.5 uA | all eight blocks |
| search threshold error, each trial with the logic pins static | within 0.16 unit | -0.035 unit | ss_cold, 6.5 uA | all eight blocks |
| search threshold error with mismatch, 6.5 uA | within 0.1 unit | -0.059 unit | ss_cold, 30 samples | all eight blocks |
| found code against the nearest code, at least 0.25 unit from a threshold and at 1.3, 3.7, 5.7 and 6.3 uA | equal | equal | every corner | all eight blocks |
| found code with 9 uA of light | 7 | 7 | every corner | all eight blocks |
| OUT after the search, less its intended value | within 100 mV | -22.8 mV | ss_cold, 7.5 uA | all eight blocks |
| beat-mode code, 4.9 uA with a 2 uA peak pulse, spacing compressed to 2 cycles | 5 | 5 | every corner | all eight blocks |
| fast-mode code on the same light (stretch, shown to miss) | 5 | 4 | every corner | all eight blocks |
| THD with the DC 0.7 unit off the code, CANCEL=5 | at most -60 dBc | -97.3 dBc | ss_cold | all eight blocks |
| supply ripple referred to IN, 10 Hz to 1 kHz, CANCEL=0 and 7, with the ISINK source on the same supply | at most 2 pA/mV | 0.59 pA/mV (0.63 pA/mV from the ISINK source alone and 0.023 pA/mV from the IP alone, ss_cold, CANCEL=7) | ss_cold, CANCEL=7 | all eight blocks |
| unit current through its cascode against the reference leg's seventh, CANCEL=7 with 7 uA | at most 3 % | 0.41 % | ss_cold | all eight blocks |
| the same with mismatch | at most 3 % | 0.69 % | ss_cold, 30 samples | all eight blocks |
| test-mode ratio read through calla_ctrl's sequence | 0.196 to 0.204 V/V | 0.1989 V/V | ss_cold | all eight blocks |
| S1 and S3 together after a reset in test mode | at most 1 ns | 0.21 ns | tt | all eight blocks |
| model against transistor noise, CANCEL=3 | within 1.5 dB | 0.041 dB | ff_hot | model; all eight blocks |
| model against transistor noise, 0.5 Hz to 10 Hz | within 1.5 dB | 0.130 dB | ff_hot | model; all eight blocks |
| model dynamic range with the host's ISINK allowance (stretch) | at least 78 dB | 78.2 dB | ff_hot | model; all eight blocks |
| op-amp loop phase margin with the feedback network's schematic, the photodiode and 2 pF (signoff/tia_opamp.toml) | at least 65 deg | 73.3 deg | ff_hot | op-amp |
| current of one op-amp source finger on pbias against IBIAS (signoff/bias_mirror.toml) | 0.95 to 1.05 A/A | 0.996 A/A | ss_cold | bias mirror |
| steering leakage into IN with every unit on DUMP (signoff/cancel_steer.toml) | at most 100 pA | 0.36 pA | ff_hot | steering |
| half unit against a unit on one gate line (signoff/half_unit.toml) | 0.47 to 0.53 A/A | 0.508 A/A | ff_hot | half unit |
| test-switch leakage into IN at every corner (signoff/test_mux.toml) | at most 100 pA | 0.40 pA | tt | test mux |
| comparator offset sigma (signoff/search_cmp.toml) | at most 3 mV | 2.02 mV | ff_hot, 30 samples | comparator |
| comparator offset without mismatch | within 3 mV | -1.55 mV | ff_hot | comparator |
| comparator decision at 1 mV | at most 200 ns | 104.8 ns | ss_cold | comparator |
| comparator idle current | at most 1 nA | 0.048 nA | ff_hot | comparator |

The fast search at tt finds code 4 for 4.2 uA of light in 99 us. The plot is drawn by tools/plot_search.py from a `signoff sim` run of the search bench at tt, which `make plots` makes.

![search bench at tt](doc/plots/search_tt.png)

The main bench at tt shows OUT following the residual with the 7 uA of DC cancelled. The plot is made by `make plots` (tools/plot_main.py) from a run of the main bench at tt. Both plots were last drawn with four blocks extracted and an ideal ISINK, before the steering, the half unit, the test mux and the comparator were drawn, and have not been redrawn since.

![main bench at tt](doc/plots/main_tt.png)

`signoff run signoff/cancel_array.toml` signs off the drawn array alone with SIGNOFF PASS: no DRC error in KLayout's deck or Magic's rules, an LVS match of 153 devices and 9 ports in Magic and netgen, 506.5 fF of extracted wiring, and a worst ratio error of 0.43 % at ss_cold over 30 samples at each corner on the extracted netlist.

`signoff run signoff/calla_sink.toml` ends SIGNOFF PASS, as do the configurations of the eight drawn blocks. `signoff/pending`, which CI prints, lists nothing open. `.ci/run` on a clean clone with all eight blocks drawn took 992 s (16.5 minutes) on this 8-core machine, against 665 s for the commit before the last four blocks were drawn, run alone on the same machine an hour earlier. The spec phase of `signoff run signoff/calla_sink.toml` summed 3,937 s over its run folders (`tools/run_times.py`) against 3,922 s, 0.4 % more. The comparator's 93 runs left that configuration for search_cmp's own, where they took 1,116 s on the drawn comparator against 778 s on its schematic, so all configurations together summed 5,108 s against 3,968 s (datasheet section 10). Its five planted faults are caught, four of them patches to a drawing script: a bit-2 unit's switches drawn on bit 1's gate lines (row thd_rest), every segment of the drawn feedback row 10 % short (row main_gain_typ), a drawn half unit of 11 segments that raises every search threshold by about 0.24 unit (row search_threshold), the comparator's inputs swapped in its drawing (row search_full_scale), and a controller that closes the series gate on the edge that opens the shunt (row logic_bench).

### 1.1 Array layout

cancel_array is drawn by `layout/cancel_array.py` (gdstk) from the kit's own nfet_01v8 and res_high_po_0p69 cells, which Magic's sky130 device generators write in batch. It is one row of 17 identical cells at an 11 um pitch, 186.4 um by 145.5 um (27,124 um2), with nine metal3 buses (vg, d0 to d6, vss) in a channel above the row. Each cell holds its transistor (W 20 um, L 8 um) above its eight resistor segments, and each of the two devices sits in its own substrate guard ring. Every cell is placed by translation only. Magic extracts each segment with the generator's l of 104.9 um, the schematic's value.

![cancel_array layout](doc/plots/cancel_array.png)

The placement is given by the following table, left to right. Bit 0's single unit sits on the centre column, the other groups are mirrored about it, and a third dummy fills the free column beside the centre.

| column | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| cell | dummy | ref | bit 2 | ref | bit 1 | ref | bit 2 | ref | bit 0 | dummy | bit 2 | ref | bit 1 | ref | bit 2 | ref | dummy |

The units of bits 0, 1 and 2 share a centroid on column 8, and the reference leg's centroid lies 1/7 of a pitch away. `make centroid` takes a unit's sensitivities from one tt run of benches/gradient.sp (-0.189 % of current per mV of its own threshold, -0.910 % per % of its own Rss) and applies an assumed linear gradient of 0.1 mV and 0.1 % per pitch in both axes. The placement above leaves -0.016 % in every group, the same for all, so it is an error of every unit against ISINK/7 and none between the bits. A plain left-to-right order (reference leg, then units 0 to 6) leaves -0.93 % in bit 2, -0.60 % in bit 1 and -0.44 % in bit 0.

### 1.2 Feedback network layout

tia_feedback is drawn by `layout/tia_feedback.py` (gdstk) from the kit's res_high_po_0p69 and cap_mim_m3_1 cells, written by Magic's device generators. Rf (four units) and Rinj (twenty units) lie in one row of 26 parallel res_high_po segments (w 0.69 um, l 104.9 um) at a 1.17 um pitch inside one substrate guard ring, with a dummy tied to vss at each end, so every unit has the same neighbours and one orientation. Cf sits beside the row with its top plate on IN. The block is 108.1 um by 116.1 um (12,548 um2).

![tia_feedback layout](doc/plots/tia_feedback.png)

The placement is given by the following table, left to right. Rf's units are spread so that Rf and Rinj both centre on column 12.5.

| column | 0 | 1-3 | 4 | 5-9 | 10 | 11-14 | 15 | 16-20 | 21 | 22-24 | 25 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| cell | dummy | Rinj | Rf | Rinj | Rf | Rinj | Rf | Rinj | Rf | Rinj | dummy |

`make feedback_centroid` applies an assumed linear sheet-resistance gradient of 0.01 % per um in both axes to the placement table, a calculation with no simulation. This placement leaves 0.000 % of ratio error, because both centroids coincide and the one row sees the y gradient equally. A plain order of the same cells (the four Rf units first, then Rinj) puts Rf's centroid 12 pitches from Rinj's and leaves -0.140 %.

`signoff run signoff/tia_feedback.toml` signs off the drawn network alone with SIGNOFF PASS: no DRC error in KLayout's deck or Magic's rules, an LVS match of 25 devices and 5 ports, 549.4 fF of extracted wiring, and Rf/Rinj from 0.1996 V/V to 0.2005 V/V at DC over 30 fixed-seed samples at each corner on the extracted netlist (benches/feedback.sp, row test_ratio). Its planted fault, a metal3 strap that shorts one Rf unit, is caught by LVS. Magic's extraction adds 427 fF between IN and OUT beside the MIM device, its metal4-over-metal3 overlap, which silicon does not have, and 130.8 fF between first and zero beside the op-amp's Miller capacitor. The signed-off loop rows keep both. Without them (`make mim_overlap`, copies of the extracted netlists) the worst phase margin falls from 72.3 deg to 71.8 deg and the worst bandwidth rises from 63.8 kHz to 66.3 kHz (datasheet section 9).

### 1.3 Op-amp layout

tia_opamp is drawn by `layout/tia_opamp.py` (gdstk) from the kit's device cells and guard rings, written by Magic's device generators. The input pair (ten 13/2 fingers each) lies in one row in its own n-well, tied to tail through a tap ring, with a dummy at each end. The mirror load lies below it between two dummies, and the ten fingers of xp_tail and the 24 of xp_source share one row in the n-well on vdd above it. The Miller capacitor's top plate is on first and its metal3 bottom plate on zero, so the plate's capacitance to substrate loads the low-impedance side, and the null resistor stands beside it. The block is 106.9 um by 53.7 um (5,745 um2).

![tia_opamp layout](doc/plots/tia_opamp.png)

The pair's finger order is given by the following table, left to right, with A for xp_inp and B for xp_inn. Both devices centre on column 10.5, and `tests/test_opamp_placement.py` requires their centroids to coincide within 0.1 finger pitch.

| column | 0 | 1 | 2-3 | 4-5 | 6-7 | 8-9 | 10-11 | 12-13 | 14-15 | 16-17 | 18-19 | 20 | 21 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| finger | dummy | B | A A | B B | A A | B B | A A | B B | A A | B B | A A | B | dummy |

`signoff run signoff/tia_opamp.toml` signs off the drawn op-amp alone with SIGNOFF PASS: no DRC error in KLayout's deck or Magic's rules, an LVS match of 9 devices and 6 ports, 552.5 fF of extracted wiring, and a loop phase margin of 73.3 deg to 84.2 deg over the corners on benches/opamp.sp with the op-amp extracted, against 72.3 deg to 83.3 deg on its schematic (`signoff sim signoff/tia_opamp.toml opamp --schematic`). Its planted fault, which swaps the drains of input-pair fingers of the two devices, is caught by LVS.

### 1.4 Bias mirror layout

bias_mirror is drawn by `layout/bias_mirror.py` (gdstk) in four rows of single fingers, each in its own guard ring: the NMOS mirror with xn_ref between the two fingers of xn_out, the cascodes in the same order above it, the PMOS diode's two fingers about xp_cas in one n-well on vdd, and the weak diode with the start-up device. Every matched row has a dummy at each end. The block is 33.3 um by 41.9 um (1,393 um2).

![bias_mirror layout](doc/plots/bias_mirror.png)

`signoff run signoff/bias_mirror.toml` signs it off alone with SIGNOFF PASS: no DRC error, an LVS match of 8 devices and 5 ports, 92.8 fF of extracted wiring, and one 8/2 PMOS finger on pbias carrying 0.996 to 1.001 times IBIAS over the corners on the extracted mirror (benches/pbias.sp). No layout fault is planted in this configuration.

### 1.5 Steering layout

cancel_steer is drawn by `layout/cancel_steer.py` (gdstk) from the kit's device cells. The eight low-Vt cascodes stand in one row on the edge that meets the array's drains, all facing one way, with their gates on one VG bar. Below them the eight IN-side switches are four two-finger devices, so each IN drain strip is shared by two switches, and IN carries 1.16 um2 of drawn junction (four strips of 0.29 um by 1 um) where the schematic had 2.32 um2. The DUMP-side switches and the NAND drivers sit in a tap ring of their own south of the IN row, and only the IN-side gate lines cross the channel between them. Each cascode drain runs straight down on metal3 through its two switches. The block is 32.4 um by 44.9 um (1,455 um2).

![cancel_steer layout](doc/plots/cancel_steer.png)

`signoff run signoff/cancel_steer.toml` signs it off alone with SIGNOFF PASS: no DRC error, an LVS match of 64 devices and 17 ports, 160.1 fF of extracted wiring (3.15 fF on IN, against the 25 fF estimate it replaces, and 22.8 fF on VG), and at most 0.36 pA of leakage into IN with every unit on DUMP (ff_hot, benches/steer_leak.sp with the array and half unit as schematics). Its planted fault, a metal3 strap from a shared IN strip to the DUMP track, is caught by LVS.

### 1.6 Half unit layout

half_unit is drawn by `layout/half_unit.py` as the array's unit transistor (W 20 um, L 8 um) above one res_high_po_0p69 row of nineteen segments in the array's orientation: the seventeen of its degeneration in series and a dummy tied to vss at each end. The block is 23.3 um by 133.3 um (3,106 um2).

![half_unit layout](doc/plots/half_unit.png)

`signoff run signoff/half_unit.toml` signs it off alone with SIGNOFF PASS: no DRC error, an LVS match of 18 devices and 3 ports, 27.5 fF of extracted wiring, and the half unit carrying 0.496 to 0.508 of a unit on the same gate line over the corners (benches/half.sp, row half_ratio). Its planted fault, which joins only eleven segments, gives 0.748 at tt and is caught by that row.

### 1.7 Test mux layout

test_mux is drawn by `layout/test_mux.py` in two rows, the NMOS devices and the isolation resistor below and the PMOS devices above, each device in its own guard ring, with the drivers at the far end from IN. S2 has two fingers with IN on the strip they share, S3 stands beside S2 so that the middle node is one short metal3 track, and the pad switch sits beside its 6.5 kOhm resistor. The block is 30.2 um by 35.8 um (1,083 um2).

![test_mux layout](doc/plots/test_mux.png)

`signoff run signoff/test_mux.toml` signs it off alone with SIGNOFF PASS: no DRC error, an LVS match of 17 devices and 10 ports, 89.1 fF of extracted wiring (2.55 fF on IN, 11.7 fF on the middle node), and at most 0.40 pA of leakage into IN in normal mode at every corner (benches/leak.sp, row test_mux_leakage). Its two planted faults, IN joined to the middle node and one S2 finger's gate left open, are caught by LVS.

### 1.8 Comparator layout

search_cmp is drawn by `layout/search_cmp.py` in five rows of single fingers, each in its own guard ring. The input pair's eight fingers lie in one row in its own n-well on tail, in the order A B B A B A A B (A for xin_out, B for xin_ref), so both devices centre on the same column, with a dummy at each end. The latch, its reset devices and buffers lie in the rows below, the ref side mirroring the out side finger for finger about the pair's axis, and the tail switch stands on that axis. The block is 40.2 um by 54.2 um (2,180 um2).

![search_cmp layout](doc/plots/search_cmp.png)

`signoff run signoff/search_cmp.toml` signs it off alone with SIGNOFF PASS: no DRC error, an LVS match of 27 devices and 6 ports, 183.8 fF of extracted wiring, and the comparator rows on the extracted block: an offset sigma of 1.81 mV to 2.02 mV over 30 samples at each corner, offsets of -1.55 mV to -0.65 mV without mismatch, decisions in 59 ns to 105 ns at 1 mV, no wrong decision at the extremes and 0.048 nA idle. Its planted fault, one finger's gate on the other input, is caught by LVS. Those rows moved from the front end's configuration, so the bench's 90 mismatch runs are made once, on the drawn pair.

### 1.9 Bench conditions

The benches hold the IP to the conditions in the following table.

| condition | value |
|---|---|
| photodiode at IN | 30 pF in parallel with 1 GOhm to VCM; its DC equals the code in uA, plus an offset of half a unit in the between-code THD runs |
| OUT load | 2 pF sampling stage |
| tester on TPAD | 100 pF in parallel with 10 MOhm to ground, assumed |
| VCM | 0.80 V from the host reference through 50 Ohm |
| ISINK | 7 uA from the datasheet's application circuit (section 2.1), a degenerated pfet_01v8 source with a regulated cascode of kit devices, on a supply branch of its own that carries the same supply; 7.000 uA, 1.64 to 1.81 GOhm, 95 to 120 pA rms from 1 Hz to 20 kHz with flicker and 0.30 V of compliance on its own bench (`signoff sim signoff/calla_sink.toml host_isink` at the three corners, schematic) |
| IBIAS | 2 uA host current, drawn from VDD, with 0.1 V of compliance and 100 MOhm to VDD in the bench |
| SEL, HALF, STROBE, TSER, TSHUNT, TOUT | from calla_ctrl in Icarus through kit buffers (sky130_fd_sc_hd__buf_2) in the testmode_sequence, startup and search benches; VDD-referred logic levels through 1 kOhm in the others, with STROBE low and HALF low except in the search-threshold bench |
| CMP | read by a kit buffer (sky130_fd_sc_hd__buf_1) in every bench, and by calla_ctrl behind it where calla_ctrl runs |
| CLK, RST_N, CODE, TEST_REQ, SEARCH, BEAT | host levels with 5 ns edges through 1 kOhm and 0.2 pF into kit input buffers; CLK at 1 MHz (2 MHz in `make clk_range`), stopped after 200 cycles in the start-up bench once the code has reached SEL |
| search spacing | calla_ctrl is compiled with SPACING = 2 cycles in place of 2^15 for the search bench, with an 8.4 kHz pulse in beat mode |

The noise bench reports the IP's own figure without the ISINK source's noise (row noise) and with it (row noise_host), and the supply-rejection bench prints the source's share of the ripple beside the IP's own.

## 2 Tools

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| Magic, netgen, KLayout | the drawn blocks' device cells, DRC, LVS and extraction, run by `signoff` |
| Icarus Verilog 13, with ngspice's `ivlng.so` | the controller's logic bench, and calla_ctrl inside ngspice through `d_cosim` |
| OpenROAD-flow-scripts (`$FLOW_HOME`), Yosys, OpenSTA | calla_ctrl through the stock flow on sky130hd, and its slack at each corner |
| Python 3 with venv | the calla package, its tests, the gm/ID script and the layout scripts; `make install` puts numpy, pytest and gdstk in `build/venv` |

## 3 Use

Two commands set up and run everything from a fresh checkout. Each installs what it needs.

```
make typ     # whole circuit at the typical corner: main and loop benches
make test    # pytest, then signoff run on every configuration in signoff/
```

The other targets are listed below.

| target | what it runs |
|---|---|
| `make corners CANCEL=7` | main, noise and loop benches at every corner |
| `make noise CANCEL=7 CORNER=ff_hot` | integrated input noise without and with the ISINK source's noise, and its split by source (array, Rf, op-amp, switches, ISINK source), each thermal and flicker; the extracted array is one term, and `signoff sim signoff/calla_sink.toml noise --schematic` splits its units from its reference leg |
| `make mc` | ratio, static testmode and search-threshold benches with 30 fixed-seed mismatch samples at every corner |
| `make testmode` | the test ratio with the test pins held, the production test sequence through calla_ctrl at every corner, and the loop in test mode |
| `make tables` | regenerates the gm/ID tables in `tables/gmid` |
| `make plots` | reruns the main, noise, loop, testmode and search benches and the model and redraws the datasheet's curves in `doc/plots/` (installs matplotlib) |
| `make characteristics` | writes the datasheet's table `doc/characteristics.rst` from the last `signoff run signoff/calla_sink.toml` |
| `make array` | draws `build/gds/cancel_array.gds`, runs `signoff run signoff/cancel_array.toml` and redraws `doc/plots/cancel_array.png` |
| `make centroid` | the gradient study of the array's placement |
| `make feedback` | draws `build/gds/tia_feedback.gds`, runs `signoff run signoff/tia_feedback.toml` and redraws `doc/plots/tia_feedback.png` |
| `make feedback_centroid` | the gradient study of the feedback row's placement |
| `make tia` | draws `build/gds/tia_opamp.gds` and `build/gds/bias_mirror.gds`, runs `signoff run` on `signoff/tia_opamp.toml` and `signoff/bias_mirror.toml` and redraws their layout plots |
| `make input` | draws the steering, the half unit, the test mux and the comparator, runs `signoff run` on their four configurations and redraws their layout plots |
| `make host_isink` | the ISINK application circuit's own bench at every corner, into `build/review/host_isink` |
| `make mim_overlap` | the loop bench at every corner and code, rerun on copies of the extracted netlists without the MIM overlap capacitance that Magic adds |
| `make crossings` | each block's shortest bench, the drawn blocks' own benches, supply rejection, noise, THD and the search in both modes at the five crossings between the signed-off corners, recorded in the design review |
| `make loopcheck` | the loop broken at OUT by one source, beside Tian's method, at tt |
| `make model CORNER=ss_cold` | fits the model at that corner from block runs, compares it with the whole circuit's noise at CANCEL=7 and 3, runs a beat-mode search at the start of each PPG record, prints its parameters and figures, keeps them in `build/model/` and draws a PPG record into `doc/plots/model_ppg.png` |
| `make linearity` | the cancellation error of every code over 30 mismatch samples at every corner, from the model, into `build/model/linearity.md` |
| `make search` | the cancellation search through calla_ctrl at every corner: fourteen steady lights in fast mode, then a pulsing light in beat mode and in fast mode, and each trial's threshold on the static bench |
| `make clk_range` | the fast search at ss_cold with CLK at 2 MHz |
| `make psrr` | supply rejection referred to IN at CANCEL=0 and 7 at every corner |
| `make logic` | the controller's self-checking bench and reset test in Icarus |
| `make flow` | calla_ctrl through the stock OpenROAD flow into `build/flow`, with its route violations and slack |

## 4 Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the top cell `calla_sink.spice` |
| `benches/` | plain ngspice decks, one per figure group, the host `host.spice` with the ISINK application circuit `host_isink.spice`, the bench board `board.spice` with static logic pins, and `controller.spice`, which places calla_ctrl in Icarus behind kit buffers |
| `rtl/`, `tb/` | the controller in SystemVerilog and its self-checking Icarus bench |
| `flow/` | the stock OpenROAD flow's configuration, constraints and run script for calla_ctrl |
| `layout/` | the drawing scripts of the eight analog blocks, their shared shapes and device-cell runner (`drawing.py`), and the Magic scripts for their device cells |
| `review/` | the configurations of the crossings runs and their corners |
| `calla/` | noise integration, THD, the gain fit, the placement tables, the finger tables of matched pairs (`pairs.py`), the gradient studies of the array and the feedback network, and the model (equations in `model.py`) with its block runs, PPG records and search; `python3 -m calla.bench` is the model bench's command line |
| `tools/` | the gm/ID script, the plot scripts, the generator of the datasheet's table, the run-time sum of a sign-off run by bench (`run_times.py`) and the loop rerun without the MIM overlap (`mim_overlap.py`) |
| `tests/` | known-answer tests of the calla package, the model, the datasheet's table, the placements of the drawn blocks, the decks' operating-point setting and the offset deck's copy of the core; `tests/cases/` holds inputs made here, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations of the front end and the eight drawn blocks, the locked limits and the pending list |
| `tables/gmid/` | gm/ID tables generated by `tools/gmid.py` |
| `doc/` | the datasheet with its generated table and plots, design review findings and design failures |
