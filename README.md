# calla-sink

calla-sink is the photocurrent front end of a wrist-worn pulse-oximetry chip in SKY130. A photodiode drives the summing node IN of a resistive-feedback transimpedance amplifier. A binary-weighted, source-degenerated current sink removes up to 7 uA of ambient and LED DC in 1 uA steps, so that only the pulsatile residual (2 uA peak) reaches the 200 kOhm feedback resistor. OUT rests at VCM (0.80 V) and moves by -200 kOhm times the residual. The IP runs from 1.71 V to 1.89 V over -20 C to 70 C.

At full code the sink sets the noise floor. Each unit is an nfet_01v8 of 160 um2 above a 400 kOhm res_high_po source resistor, so MOS flicker noise is divided by (1 + gm*Rss)^2 while the resistor's thermal noise passes through. The seven units share one gate line driven by a reference leg of seven identical cells fed directly by the bench current ISINK, with no filter and no mirror in the path.

```
 photodiode               tia_feedback (Rf 200 kOhm || Cf 10 pF)
 30 pF || 1 GOhm     +-------------[ Rf || Cf ]--------------+
 Iph --------------->| IN                                    |
                     +--------------(-) tia_opamp -----------+---> OUT ---> 2 pF
                     |        VCM --(+)      ^ pbias         |
 VTEST --[Rinj]--[T]-+  test_mux             |     test_mux -+---> TPAD
                     |                  bias_mirror <-- IBIAS
                     +<-- cancel_steer <-- d0..d6 -- cancel_array, 7 units
                          SEL[2:0], DUMP = VDD                 ^ VG
                                                               |
 ISINK (7 uA) --------------------------------> cancel_array, 7-cell reference leg
```

## 1 Results

The figures below come from `signoff run signoff/calla_sink.toml` on the schematic netlists of every block (transistors, junction areas and estimated wire loads; no block is drawn or extracted yet). Each is the worst over the corners tt, ss_cold and ff_hot, and over 30 fixed-seed mismatch samples where the row has them.

| figure | limit | worst on the schematic | where |
|---|---|---|---|
| unit-to-reference ratio error | at most 3 % | 0.51 % | ss_cold, mismatch |
| input noise, 1 Hz to 20 kHz, CANCEL=7 | at most 250 pA | 143.5 pA | ff_hot |
| THD, 1 kHz, 2 uA peak over 5 uA, CANCEL=5 | at most -60 dBc | -113.0 dBc | ff_hot |
| THD with 4.5 or 5.5 uA of DC at CANCEL=5 | at most -60 dBc | -103.9 dBc | ss_cold |
| TIA phase margin, CANCEL=0 and 7 | at least 55 deg | 72.2 deg | ff_hot |
| TIA phase margin in test mode, tester on TPAD | at least 55 deg | 75.8 deg | ff_hot |
| closed-loop bandwidth | at least 40 kHz | 66.3 kHz | ss_cold |
| test-mode ratio | 0.196 to 0.204 V/V | 0.1989 V/V | ss_cold, mismatch |
| test-switch leakage into IN | at most 100 pA | 0.20 pA | ff_hot |
| supply current, ISINK and IBIAS included | at most 160 uA | 89.7 uA | tt |
| residual transimpedance at tt | 196 to 204 kOhm | 199.7 kOhm | tt |
| residual transimpedance | 160 to 240 kOhm | 177.2 kOhm | ff_hot |
| output offset, CANCEL=7 with 7 uA | within 100 mV | -4.4 mV | ss_cold |
| start-up after a 10 us supply ramp | at most 2 ms | 0.012 ms | ss_cold |

The main bench at tt shows OUT following the residual with the 7 uA of DC cancelled. The plot is made by `make plots` (tools/plot_main.py) from that schematic run.

![main bench at tt](doc/plots/main_tt.png)

The model rows, the controller's logic and flow rows, the drawn array and the planted faults are not built yet. They are listed in `signoff/pending`, which CI prints.

The benches hold the IP to the conditions in the following table.

| condition | value |
|---|---|
| photodiode at IN | 30 pF in parallel with 1 GOhm to VCM; its DC equals the code in uA, plus an offset of half a unit in the between-code THD runs |
| OUT load | 2 pF sampling stage |
| tester on TPAD | 100 pF in parallel with 10 MOhm to ground, assumed |
| VCM | 0.80 V from the host reference through 50 Ohm |
| ISINK, IBIAS | 7 uA and 2 uA drawn from VDD, with 0.1 V of compliance |
| SEL, TSER, TSHUNT, TOUT | VDD-referred logic levels through 1 kOhm |

## 2 Tools

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| Python 3 with venv | the calla package, its tests and the gm/ID script; `make install` puts numpy and pytest in `build/venv` |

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
| `make noise CANCEL=7 CORNER=ff_hot` | integrated input noise and its split by source (units, reference leg, Rf, op-amp, switches), each thermal and flicker |
| `make mc` | ratio and testmode benches with 30 fixed-seed mismatch samples at every corner |
| `make testmode` | test-mode ratio at every corner, and the loop in test mode |
| `make tables` | regenerates the gm/ID tables in `tables/gmid` |
| `make plots` | reruns the main bench at tt and redraws `doc/plots/main_tt.png` (installs matplotlib) |
| `make array`, `make model` | not built yet; each fails with a message |

## 4 Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, and the top cell `calla_sink.spice` |
| `benches/` | plain ngspice decks, one per figure group, and the bench board `board.spice` |
| `calla/` | noise integration, THD and the gain fit, used by the benches' post scripts |
| `tests/` | known-answer tests of the calla package; `tests/cases/` holds inputs made here |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tables/gmid/` | gm/ID tables generated by `tools/gmid.py` |
| `doc/` | design review findings and design failures |
