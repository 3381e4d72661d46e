# megsense-autotrim

megsense-autotrim is a self-calibrating threshold comparator for the supply-droop and temperature monitor tiles, built on sg13_lv devices in IHP SG13G2. It compares a sense voltage of 0.2 to 0.3 V with a threshold line and, after a start-up calibration, holds its trip point within 2 mV of the line from a 1.2 V rail that switching logic shares.

The input stage lifts both inputs by one gate-source voltage through matched PMOS source followers into an NMOS pair. Each side of the pair drives its own diode-connected PMOS master. A PMOS copy of one master and an NMOS mirror copy of the other sum into a high-gain node, which a kit inverter turns into a logic level. A 6-bit current DAC sinks trim current from the masters, and a successive-approximation search in SystemVerilog finds the code at start-up while transmission gates tie both inputs to the threshold line. Once running, the logic can re-trim the channel in short background slots, one code step at a time, while a kit latch holds `out` and `valid` shows that it is held, so a part calibrated cold stays trimmed as the die heats. A two-channel macro puts two channels around one bias mirror, calibrates both from one reset and interleaves their slots, and in pair mode the two watch one input and cover each other's slots, so its output is never blind. The DAC's reference is the difference current of a small replica of the pair with a fixed voltage across its gates, so the trim step follows the pair's gm and a part trimmed at one temperature stays trimmed at another.

```
            +-----------+ inp  +------------------------------+
 sense ---->| input_mux |----->| frontend                     | gain  +-----+ decision +-------+
 thr ---+-->|           |----->| SF -> NMOS pair -> masters   |------>| inv |----+---->| latch |--> out
        |   +-----------+ inn  |   -> PMOS copy / NMOS copy   |       +-----+    |     +-------+
        |         ^ cal        +------------------------------+                  |         ^ hold
        |         |               ^ trim_p       ^ trim_n                        |         |
        |         |            +------------------------------+                  |         |
        |         |            | trim_dac                     |<-- idac          |         |
        |         |            +------------------------------+    |             |         |
        |         |                 ^ code[5:0], cal               |             |         |
        |   +-------------------------------------------+          |             |         |
        |   | autotrim_cal (SystemVerilog, SAR, slots)  |<---------|-------------+         |
        |   +-------------------------------------------+----------|-----------------------+
        |       ^ clk  ^ rst_n  ^ period     done, valid -->       |
 ibias -----> bias_mirror --> vbp, vbn, idac ----------------------+
```

## Two-channel macro

`cells/autotrim_dual.spice` holds two channels (input switches, frontend, trim DAC, inverter and latch each) around one bias mirror, whose second DAC reference `idac_b` feeds channel B. The one-channel tile leaves `idac_b` open, where it carries no current. One logic module, `autotrim_dual_cal`, holds both searches and one slot counter, so both channels calibrate at once from one reset and B's slots fall half an interval before A's. A slot blanks its channel for 15 cycles and the shortest half interval is 32, so the two are never blanked in the same cycle. With `pair` high the tile ties `sense_b` and `thr_b` to the A side, and a kit multiplexer in front of each output shows the other channel's latch while its own channel is in a slot. The model describes each channel on its own, and applies to either channel of the macro.

```
               +-----------------------+ gain  +-----+   +-------+  held_a
 sense_a --+-->| channel A: input_mux, |------>| inv |-->| latch |----+------------->|0\
 thr_a --+-|-->| frontend, trim_dac    |       +-----+   +-------+    |              |  |--> out_a
         | |   +-----------------------+<-- idac            ^ hold_a  |   +--------->|1/
         | |                                                          |   |           ^ sel_a
         | +--[pair]-- sense_b                                        +---|--------->|1\
         +----[pair]-- thr_b                                              |          |  |--> out_b
               +-----------------------+ gain  +-----+   +-------+        |  +------>|0/
 sense_b ----->| channel B             |------>| inv |-->| latch |--------+--+       ^ sel_b
 thr_b ------->|                       |       +-----+   +-------+  held_b
               +-----------------------+<-- idac_b          ^ hold_b
 ibias ------> bias_mirror --> vbn and ibias to both frontends, idac, idac_b
 clk, rst_n, period, pair --> autotrim_dual_cal --> codes, cal and hold of each channel,
                                                    sel_a, sel_b, valid_a, valid_b
```

## Results

Every figure below comes from `.ci/run` on a fresh clone of revision b206c09 (2026-12-26, 8 cores): `signoff run signoff/autotrim.toml` and the four block configurations beside it, each of which ended SIGNOFF PASS but the channel's, where one of six large-offset runs stopped with "timestep too small" and every row measured was met. The large-offset bench went back to its former 2 ns steps (`doc/notes/large-offset-timestep.rst`), and its figures come from `signoff sim signoff/autotrim.toml large_offset --corner tt,slow_cold,fast_hot --samples 0` on revision bf33663. Every analog block (frontend, trim DAC, bias mirror, input switches) is the drawn layout, extracted with its wiring capacitance. The kit's cells (the output inverter, the control buffers and the inverters inside the DAC and the switches) are the kit's own netlists, which is why signoff marks the channel rows "met on the schematic". The model rows compare the model with the whole channel on transistors, and the slack rows come from the routed logic with extracted RC. Worst is the worst value over the corners tt, slow_cold and fast_hot and, where the row asks for it, the fixed-seed mismatch samples.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Residual offset after trim | within 2 mV (stretch 1 mV) | -0.35 mV | slow_cold sample 19, 60 samples | met, extracted |
| Trim range, low / high | beyond -15 / +15 mV | -22.4 / +21.1 mV | fast_hot | met, extracted |
| Propagation delay, rise / fall, 10 mV into 50 fF, steps from 30 mV and from the input range's far end | at most 40 ns | 26.0 / 30.6 ns | fast_hot, fall from 0.3 V | met, extracted |
| Threshold shift, 1.08 to 1.32 V | at most 1 mV | 0.75 mV | slow_cold, code 0 | met, extracted |
| Ripple, 60 mVpp at 250 MHz, 5 mV input | output never wrong | 525 mV margin | slow_cold | met, extracted |
| Whole channel trip error, typical | within 2 mV | -0.37 mV | tt | met, extracted with the logic |
| Whole channel trip error, every corner | within 2 mV | -0.74 mV | slow_cold sample 4, 12 samples | met, extracted with the logic |
| Calibration time | at most 6 us | 3.97 us | every run | met, extracted with the logic |
| Supply current after calibration | at most 250 uA | 186 uA | tt | met, extracted |
| Input-referred noise, 1 Hz to 10 GHz, estimate from `.noise` | stretch 200 uV | 43.5 uV | fast_hot | met, extracted |
| Model against transistors, worst of 64 codes | 0.4 mV | 0.029 mV | slow_cold | met, model against extracted |
| Logic testbench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | RTL | met |
| Setup / hold slack of the two-channel calibration logic, 5% derate | at least 0 | 7.90 / 0.125 ns | slow / fast library | met, routed with extracted RC |
| Violations after routing | none | none | | met |

The project's own rows, from the design reviews, are met in the same runs, extracted:

| Own row | Limit | Worst | Where |
|---|---|---|---|
| Drift after calibrating at one end of -20 to 105 C and measuring at the other | within 1 mV | 0.43 mV | fast_hot sample 19, 20 samples |
| Offset before trim, code 32 | within 15 mV | 2.35 mV | slow_cold sample 4, 20 samples |
| Whole channel with about 12 mV of planted offset of either sign, bench current reaching its value 0.8 us after reset release | within 2 mV | 0.74 mV | slow_cold, positive plant |
| Offset planted by the large-offset bench, either sign | 11 to 14 mV | 12.00 mV | every corner and sign |
| Trip error at 105 C of a 12 mV part calibrated at -20 C, after sixteen slot decisions at DC (without slots: -1.68 mV) | within 0.5 mV | -0.36 mV | slow_cold, negative plant |
| Background slot blanking, `hold` rising to `valid` rising, k = 2 | at most 2.5 us | 1.5 us | every slot, case and corner |
| Code changes over four slots, part 0.05 mV from a code boundary, `sense` 30 mV above, below or alternating | at most 1 | 1 | every case and corner |
| Trip error twelve slots after a 3 mV offset step | within 1 mV | -0.20 mV | slow_cold |
| Latency of a 10 mV step on `sense` at any cycle of a slot, beyond the blanking | at most 40 ns | -80 ns | every corner, step 20 ns before `hold` |
| Recalibration bench's plant against the code-32 boundary | within 0.1 mV | -0.05 mV | every case and corner |
| Two-channel macro, trip error of each channel after both calibrate from one reset, ramps both ways | within 2 mV | -0.68 mV | fast_hot, nominal |
| Two-channel macro, the same on mismatch samples | within 2 mV | 0.75 mV | fast_hot sample 1, 2 samples a corner |
| Two-channel macro, outputs wrong at the first clock after `done` | none | none | 2 samples a corner |
| Two-channel supply current after calibration, `period` at 0 (one channel: 186 uA) | at most 330 uA | 321.0 uA | tt |
| Movement of B's trip point while A's `sense` toggles 20 mV either side of its line at 1 MHz | at most 0.2 mV | 1.48 uV | slow_cold |
| Pair mode, latency of a 10 mV step to `out_a` at any cycle of A's slot | at most 40 ns | 29.6 ns | fast_hot |
| Pair mode, time with `valid_a` or `valid_b` low after `done` | none | none | every corner |
| Clock cycles with both channels blanked, logic testbench, k = 2 to 15 | none | none | RTL |
| Follower, tail and pair headroom, inputs 30 mV either side of the line | at least 150 mV | 298 / 336 / 177 mV | slow_cold / fast_hot / slow_cold |
| DC gain to the gain node | at least 55 dB | 60.5 dB | slow_cold |
| Output wrong at the first clock after `done` | none | none | 4 samples at tt |
| Model trim DNL, worst code | within 0.5 step | 0.078 step | slow_cold |
| Model step change of the drawn DAC under a 60 mV/mm threshold gradient in x and y, and a bowl reaching 60 mV/mm at the array's edge | within 0.1 step | -0.027 step (bowl) | slow_cold |
| N+ areas beyond 20 um of a substrate tie (LU.b), own check | none | none (13.65 um at worst) | all four drawn blocks |
| Spaces beside wide metal below the wide-metal rules, own check | none | none | all four drawn blocks |
| N-wells of different nets closer than 1.8 um (NW.b1), own check | none | none (2.0 um at worst) | all four drawn blocks |
| Drawn trim DAC bounding box, own check | at most 6,000 um2 | 4,251 um2 | |
| Frontend systematic offset, nominal devices (`frontend`) | within 0.5 mV | -0.24 mV | fast_hot |
| Trim DAC output difference within a quarter unit after the MSB step, outputs held (`trim_dac`) | at most 300 ns | 3.25 ns | slow_cold |
| DAC units' current within 1% of final after the supply ramp, the slower of both references (`bias_mirror`) | at most 1 us | 644 ns | fast_hot |
| Second DAC reference against the first, 10 mismatch samples a corner (`bias_mirror`) | within 3% | -1.35% | slow_cold |
| `inp` within 0.1 mV of `sense` after `cal` falls, follower gate load (`input_mux`) | at most 200 ns | 10.2 ns | fast_hot |

Each block's configuration finds no DRC violation in the kit's deck and an LVS match (frontend 41 devices, trim DAC 59 after merging, input switches 20). The drawn blocks cover 5,299 um2 (frontend), 4,251 um2 (trim DAC), 2,812 um2 (bias mirror, with the second DAC reference) and 292 um2 (input switches), each its bounding box as `layout/rules.py` measures it. With the one-channel logic's 5,804 um2 of cell area (placed on revision 668e33a) they sum to 18,458 um2, a labelled sum that leaves out the wiring between blocks. The two-channel macro, with two of each channel block, one bias mirror and the two-channel logic's 10,317 um2, sums to 32,813 um2. The trim DAC took 24,356 um2 before it was redrawn with its group nets over the array. Eight planted faults are caught: two in the DAC's generator by the channel's rows, three in the calibration logic (the decision inverted and `hold` released together with `cal`, both caught by the logic testbench, and B's slot due at the same count as A's, caught by `dual_slots_apart`), and one in each of the frontend, the DAC and the bias mirror layouts by LVS.

The kit's NW.b1 check (1.8 um between n-wells of different nets) does not guard our layouts. With the follower wells (nets `fp` and `fn`) moved to 1.0 um apart on a copy of the frontend, the kit's DRC deck ran and flagged nothing. Our own rule script `layout/rules.py` therefore stands in for it on every drawn block. It takes each well's net from its ties through contacts and metal, with the labels giving names, and the `nwell_spacing` row holds the number of different-net wells closer than 1.8 um at zero. Its tests build that 1.0 um copy of the frontend, which gives two violations, while the frontend as drawn keeps its follower wells 2.0 um apart.

The design holds the bench current `ibias` within 15% of its 17 uA. `signoff sim signoff/autotrim.toml trim delay supply ripple noise channel --corner tt,slow_cold,fast_hot --at bench_bias=14.45u,19.55u --samples 0` on revision 9912554 (2026-12-26, in two runs) met every row of those benches at both ends, on nominal devices with every block extracted. The tightest were the threshold shift (0.91 mV against 1 mV) and the pair headroom (170 mV against 150 mV), both at slow_cold with the current 15% high, and the falling delay from 0.3 V (34.6 ns against 40 ns) at fast_hot with the current 15% low. The supply current rises to 217 uA at tt with the current high, and the noise estimate reaches 44 uV. The bench current is the deck parameter `bench_bias`.

The block benches were also run once at the crossings of supply, temperature, threshold line, resistor corner and process skew (fs and sf at both ends of supply and temperature) that the three corners do not hold, and `doc/crossings.rst` records them (revision 9912554, every block extracted, every row met). The pair keeps 154 mV of Vds at fs, 1.08 V and -20 C with the bench current 15% high, against the 150 mV of its own row. Everything still open is listed in `signoff/pending`.

The model (`model/autotrim_model.py`) gives the trip point at every trim code from block simulations at the corner. The `model` bench compares it with the whole channel on transistors at all 64 codes, and the shorter `model_blocks` bench prints the model's own figures and judges the drawn DAC's and replica pair's matching under a threshold gradient, from the positions that the layout scripts place. Its records too long for CI (the residual over 10,000 mismatch draws with decision noise, the drift over temperature, a die heating from -20 C to 105 C with and without background slots, and the full trim linearity) are in `doc/model_records.rst`. The logic testbench takes its comparator from the model's curve at each corner. The kit's stock OpenROAD flow (`flow/`) places the two-channel logic `autotrim_dual_cal`, 715 cells on 10,317 um2 of cell area. The one-channel logic placed as 380 cells on 5,804 um2 on revision 668e33a, and its search and slot sequence now sit in a channel module that both tops use (a yosys equivalence check of the one-channel module against the former one matched on all 74 points, run once outside CI). `doc/datasheet.rst` gives every figure with its minimum, typical and maximum over the corners, the area and the plots.

The noise figure is an estimate: ngspice has no periodic noise analysis, so the `noise` bench takes the integrated rms output noise at the gain node (`onoise_total`, which ngspice gives in volts) from 1 Hz to 10 GHz at the calibrated trip point and divides it by the DC gain, with the bench's own resistors made noiseless. The band starts at 1 Hz because a tile watches its rail for about a second after calibration. The bench also prints the parts above and below 1 kHz (34 to 36 uV and 21 to 24 uV) and the flicker noise over one decade (12 to 14 uV from 1 to 10 Hz), read from the spectrum that the same run writes, so an integrator can extend the band to its own watching time. Before revision 85045fa the bench took the square root of `onoise_total` as if it were in squared volts and started at 1 kHz, and printed 169 to 187 uV, about four times the true figure. The model's decision noise took the same error, and its residual record has been rerun (`doc/model_records.rst`).

The bench current must reach its value within 0.8 us of reset release. The first decision of the search is read about 1.3 us after release, and a sweep of the current's arrival at every corner passed up to 1.1 us and failed at 1.2 us at slow_cold (`doc/bias_arrival.rst`). The large-offset bench brings its current up at exactly 0.8 us, so its rows hold that statement in every CI run.

Background recalibration re-trims the channel after start-up in slots of 1.5 us, one every 2^(k+4) clock cycles for `period` = k from 2 to 15, each moving the code by at most one step (the datasheet's section on it gives the sequence and the blind time against k). A slot starts from a code two steps past its test code, so the gain node starts on the same side whichever side `sense` was on; its waits come from a delay sweep at 0.1 to 0.7 mV of overdrive from 100 mV on the far side at fast_hot (`doc/slot_waits.rst`, 331 ns at 0.1 mV against the test's 595 ns). The `recal` bench runs the whole channel with the logic cosimulated at k = 2 in four cases at each corner, and the `recal_drift` bench makes the slots' decisions at DC on a 12 mV part calibrated cold and measured hot. Its case 3 parks `sense` above the line before each up test and below before each down test, which we take as the worst phase of the plan's "alternating between slot pairs". The search's own trials do not resolve 0.05 mV, so the part planted there ends the search one code low, and the first up test corrects it.

## Running it

The project needs the sign-off command `signoff`, which is installed on the design machines, together with ngspice 45, Verilator, Icarus Verilog, GNU make, Python 3 with the packages in `requirements.txt`, KLayout's Python module in `$PYTHON_EXE` and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

Run the whole channel at typical, with the calibration logic cosimulated through Verilator, and print the final code, the trip error and the calibration time:

    make channel

Run the tests (measurement code, generated netlists, the logic testbench and the Icarus reset test):

    make test

`make signoff` runs every check of the channel and of the two-channel macro at every corner, and `make dual` runs the two-channel macro alone at typical (both codes, the trip errors and the supply current). CI runs `signoff run` on all five configurations (`signoff/records.toml` only adds the slot delay sweep's bench for `make slot-delay`, outside CI): `signoff/autotrim.toml` (the channel, with every analog block extracted from its layout) and one configuration of kind analog for each drawn block (`frontend`, `trim_dac`, `bias_mirror` and `input_mux`), which checks that block alone with the kit's DRC and LVS decks, extracts it and runs its own row. `make layout` draws the four blocks into `build/layout/` and `make layout-plot` renews their picture. `make flow` takes the calibration logic through the stock flow into `build/flow` and prints its slack and routing figures. `make model-curves` writes the model's trip points against code for the logic testbench, and `make model-residual`, `make model-dnl-mismatch`, `make model-drift`, `make model-heating` and `make model-linearity` renew the model records. `make slot-delay` reruns the small-overdrive delay sweep that sizes the background slot's waits (`doc/slot_waits.rst`, outside CI). `make plots` reruns the runs behind the datasheet's plots and draws them into `doc/plots/`. `make blocks` runs the block characterisation decks at tt, and `make crossings` runs the block benches at the crossings of supply, temperature, threshold line, resistor corner and process skew that the three corners do not hold (recorded in `doc/crossings.rst`, outside CI). The sweep of the bench current's arrival against reset release is recorded in `doc/bias_arrival.rst`. Runs land in `build/`.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | shared with switching logic |
| sense | in | 0.2 to 0.3 V | |
| thr | in | 0.2 to 0.3 V | threshold line |
| ibias | in | 17 uA within 15%, sunk by the bench | PMOS diode at the pin; must reach its value no later than 0.8 us after `rst_n` rises |
| clk | in | 10 MHz | calibration logic only |
| rst_n | in | logic | low resets the code to 32, and calibration starts at its release, which may come as soon as the supply has ramped if `ibias` follows within 0.8 us |
| period[3:0] | in | logic, static | background recalibration: 0 (or 1) for none, k = 2 to 15 for a slot every 2^(k+4) clock cycles |
| out | out | logic | high when sense is above thr, valid while `valid` is high, held at its last value during a slot |
| done | out | logic | high once the start-up code is final and sense is connected |
| valid | out | logic | high while `out` follows sense: `done` is high and no slot is running |
| code[5:0] | out | logic | present trim code |

The two-channel macro has these ports:

| Port | Direction | Level | Notes |
|---|---|---|---|
| sense_a, thr_a, out_a, valid_a | in, in, out, out | as sense, thr, out, valid | channel A |
| sense_b, thr_b, out_b, valid_b | in, in, out, out | as sense, thr, out, valid | channel B; with `pair` high, `sense_b` and `thr_b` are tied to the A side and must be left undriven |
| ibias, clk, rst_n, period[3:0] | in | as above | shared by both channels, 17 uA in all |
| pair | in | logic, static | high: both channels watch `sense_a` against `thr_a`, each output shows the other channel during its own slot, and `valid_a` and `valid_b` stay high from `done` on |
| vdd, vss | supply | 1.08 to 1.32 V | shared |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one subcircuit per block, the channel top `autotrim.spice` and the two-channel top `autotrim_dual.spice` |
| rtl/ | the one-channel logic `autotrim_cal.sv`, the two-channel `autotrim_dual_cal.sv`, the channel engine that both use, and their one-vector wrappers for d_cosim |
| benches/ | ngspice decks of the sign-off benches with the netlist and control scripts that the DC and step benches share (`common/`), `measure.py`, block characterisation decks and the logic benches |
| model/ | the Python model, its block simulations, the `model` and `model_blocks` benches, the gradient figures of the drawn arrays and the record scripts |
| flow/ | the stock flow's configuration, SDC, run script and the slack and routing read-out |
| layout/ | one klayout.db script per drawn block with the shared drawing primitives (`draw.py`), our own LU.b, wide-metal and NW.b1 check (`rules.py`) and the layout picture script |
| signoff/ | the five configurations, the locked limits copies, `pending` and `records.toml` (benches for records outside CI) |
| tests/ | pytest for the measurement code, the model, the flow read-out, the plot script and the rule check, with `cases/`, and the planted faults in `faults/` |
| doc/ | the datasheet with its plots (`plots/`), the design review, the model records, the crossing runs and the notes on design failures |
