# gadtest-lna

gadtest-lna is a 2.44 GHz low-noise amplifier hard macro for the receiver of a
wireless microcontroller on IHP SG13G2, with a production test mode that checks
its gain on a tester that has only DC pins, a clock and one CW source. It is
built in sg13_lv MOS and runs from 1.08 to 1.32 V over -40 to 85 C.

An inductively degenerated cascode amplifies the 50 ohm antenna signal, and an
NMOS source follower drives the 200 fF input of the mixer. A constant-gm
current-mirror bias with an rppd resistor sets the input stage's gm, so the
gain follows a resistor rather than the process. In test mode a source-follower
peak detector on the amplifier's output node is compared with a matched
replica that has no RF input. The tester reads the replica's level on `ref` and
forces it 10 mV higher, and a StrongARM comparator, clocked by a SystemVerilog
sequencer, decides first with no tone and then with the tester's -25 dBm tone
and latches a pass flag. An auto-zeroed sequence, selected by `autozero`,
first trims the detector onto the replica with a 7-bit current DAC, so that
neither the pair's and the comparator's offsets nor a supply drift before
the tone move the threshold. The input `en` turns the whole macro off.

## 1. Block diagram

The signal path runs along the top and the test path below it. The three
coils are pi models of a published spiral and sit outside the drawn core.

```
 rfin --[Lg 5.4 nH]--+ lna: DC block, M1 + M2 cascode ----- out --+--> buffer ----> rfout (200 fF)
                     |      de-Q rppd, damped decoupling     |    |
       src --[Ls 0.65 nH]-- vss          vdd --[Ld 6.05 nH]--+    +--> detector follower -- rhigh/cmim --> det --+
                                                                         sink + 7-bit trim DAC               |
 en --> bias: constant-gm loop (vbias, vbuf), Vgs/R loop (vdet)  tester <--> ref -- replica -- rhigh/cmim --> rep --+
        all three off with en low                                          sink + fixed leg                  v
 clk, rst_n, test_en, autozero, en ---------------> sequencer (d_cosim) <--- decision --- StrongARM comparator
                                                      strobe, code[6:0], tone_req, pass, done (kit cells)
```

The pins of the macro are listed below.

| Pin | Direction | Function |
|---|---|---|
| `rfin` | input | 50 ohm antenna through the gate coil |
| `rfout` | output | buffer output into the 200 fF mixer input |
| `en` | input | high turns the macro on; low holds both bias loops at zero current and the sequencer in reset |
| `test_en` | input | high enables the detector's sinks and the sequencer |
| `rst_n` | input | low holds the sequencer in reset |
| `autozero` | input | high through reset selects the auto-zeroed sequence |
| `clk` | input | tester clock, 20 MHz, stopped in the tone pause |
| `ref` | inout | replica level, read and then forced by the tester |
| `tone_req` | output | the tester stops `clk` and starts the tone |
| `pass` | output | result, valid with `done` |
| `done` | output | end of the sequence |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

## 2. Results

The table below follows the datasheet (`doc/datasheet.md`, section 4) and
gives the worst figure of each row over the four corners of the locked
limits (tt at 1.20 V and 27 C, ss_hot at 1.08 V and 85 C, ss_cold at 1.08 V
and -40 C, ff_cold at 1.32 V and -40 C). Every figure comes from one whole
`signoff run signoff/gadtest_lna.toml` of these sources, which ends SIGNOFF
PASS. The amplifier core `lna`, its `bias` and the output `buffer` are drawn
and simulated from their extraction (capacitance only); the detector and the
comparator are not drawn and run from their schematics. Signoff prints such a
mixed netlist as "met on the schematic".

| Row | Limit | Worst | Corner | View |
|---|---|---|---|---|
| Gain at 2.44 GHz into 200 fF (`ac.gain_db`) | at least 11 dB | 15.58 dB | ss_cold | extracted core |
| Largest S11, 2.40 to 2.48 GHz (`ac.s11_db`) | at most -8 dB | -14.56 dB | ss_cold | extracted core |
| Noise figure at 2.44 GHz (`noise.nf_db`) | at most 4.5 dB | 3.02 dB | ss_hot | extracted core |
| Noise figure, stretch (`noise.nf_db`) | at most 3.5 dB | 2.26 dB | tt | extracted core |
| IIP3, tones at 2.44 and 2.48 GHz (`iip3.iip3_dbm`) | at least -12 dBm | -8.94 dBm | ss_cold | extracted core |
| Supply power (`chain.power_mw`) | at most 12 mW | 7.10 mW | tt | extracted core |
| Stability factor mu, 0.1 to 20 GHz (`stability.mu_min`) | at least 1.0 | 1.17 | ss_cold | extracted core |
| Bias start-up (`startup.start_us`) | at most 10 us | 0.29 us | ss_cold | extracted bias |
| Transient gain of the whole front end (`chain.gain_db`) | at least 11 dB | 16.94 dB at tt, 15.22 dB worst | ss_cold | extracted core |
| Detector rise at -25 dBm (`testmode.rise_mv`) | at least 20 mV | 30.10 mV | ss_hot | extracted core, schematic detector |
| Detector settling (`testmode.settle_ns`) | at most 100 ns | 55.98 ns | ss_hot | extracted core, schematic detector |
| Pass flag with the tone (`testmode.pass_flag`) | 1 | 1 at every corner | all | extracted core, schematic detector and comparator |
| Pass flag without a tone (`testquiet.pass_flag`) | 0 | 0 at every corner | all | extracted core, schematic detector and comparator |
| Detector rise, 20 mismatch samples | at least 20 mV | 33.45 mV | tt | extracted core, schematic detector |
| Pass and clear flags, 20 mismatch samples | 1 and 0 | right in every sample | tt | extracted core, schematic detector and comparator |
| Model gain against the transistors (`model.gain_error_db`) | at most 0.5 dB | 0.030 dB | ss_hot | model against extracted core |
| Failed checks of the sequencer bench (`logic.failures`) | 0 | 0 | | RTL and model in Icarus |
| Unknown outputs after reset (`logic.unknown_outputs`) | 0 | 0 | | RTL in Icarus |
| Route violations of the sequencer (`flow.route_violations`) | 0 | 0 | | routed on sg13g2_stdcell |
| Worst setup slack (`flow.setup_slack_ns`) | at least 0 ns | 13.70 ns | slow Liberty, 5% derate | routed |
| Worst hold slack (`flow.hold_slack_ns`) | at least 0 ns | 0.1307 ns | fast Liberty, 5% derate | routed |

The project's own rows stand beside the specification's in the same
configuration and gate CI like them. The table below gives their worst
figures from the same run.

| Row | Limit | Worst | Corner | View |
|---|---|---|---|---|
| Pass flag, auto-zeroed sequence with the tone (`autotone.pass_flag`) | 1 | 1 at every corner | all | extracted core, schematic detector and comparator |
| Pass flag, auto-zeroed sequence without a tone (`autoquiet.pass_flag`) | 0 | 0 at every corner | all | extracted core, schematic detector and comparator |
| Residual after zeroing (`zeroing.residual_mv`) | at most 0.6 mV | 0.229 mV | ss_hot | extracted bias, schematic detector and comparator |
| Residual, tester's force 8 mV below and above the reading | at most 0.6 mV | 0.286 mV | ss_hot, 8 mV above | extracted bias, schematic detector and comparator |
| Residual after zeroing, 20 mismatch samples | at most 0.6 mV | 0.228 mV | tt | extracted bias, schematic detector and comparator |
| Residual after zeroing, vdd stepped 5 mV after the reading | at most 0.6 mV | 0.168 mV | tt | extracted bias, schematic detector and comparator |
| Trim range, `det` - `rep` at code 1 (`dactrim.range_up_mv`) | at least 8 mV | 9.44 mV | ff_cold | extracted bias, schematic detector |
| Trim range, `rep` - `det` at code 126 (`dactrim.range_down_mv`) | at least 8 mV | 9.72 mV | ff_cold | extracted bias, schematic detector |
| Largest trim step (`dactrim.step_max_mv`) | at most 0.4 mV | 0.344 mV | ss_hot | extracted bias, schematic detector |
| Supply current with `en` low (`powerdown.supply_ua`) | at most 1 uA | 0.148 uA | ss_hot | extracted core |
| Wake-up from `en` rising (`wakeup.wake_us`) | at most 2 us | 1.52 us | ss_cold | extracted core |

"Extracted core" means `lna`, `bias` and `buffer` extracted. The datasheet
gives every row at every corner with schematic and extracted columns, each
block's supply current, the coils, the test mode and the model.

The gain screen: with the -25 dBm tone, the default sequence's flag sets for
a nominal part down to a gain at `rfout` of 9.33 to 10.66 dB over the four
corners (schematic; 9.21 dB at ss_cold extracted, `make tripgain` on the
sources before the trim), and the real-number model puts it at 9.18 to
10.73 dB. Over 20 mismatch samples at tt, each with its own gain and its
tone bisected to 0.23 dB, the default sequence trips at 8.91 to 11.86 dB
(sigma 0.94 dB) and the auto-zeroed one at 10.45 to 10.87 dB (sigma
0.10 dB), schematic, `make tripspread`. The datasheet, section 6.4, gives
the auto-zeroed trip at every corner.

The three coils scale the cited spiral at equal Q, which is 8.81 at 2.44 GHz
for each of them (`make coil`, from the coil model's Y parameters).

### Drawn blocks

Each drawn block has a configuration of its own that runs its DRC, LVS,
extraction and one row from its own bench at tt, ss_hot and ff_cold; each
ends SIGNOFF PASS.

| Block | Size (um) | Own row | Limit | Worst extracted |
|---|---|---|---|---|
| `lna` | 231.24 x 345 | gain of the core with its coils, fed by the bias and loaded by the buffer (`lna_gain`) | at least 16.5 dB | 18.43 dB (ss_hot) |
| `bias` | 110.4 x 66.69 | amplifier bias current at 1.08, 1.20 and 1.32 V (`bias_mirror`) | 30 to 65 uA | 36.95 to 56.79 uA |
| `buffer` | 23 x 17.8 | follower gain into 200 fF (`buffer_gain`) | at least -5.5 dB | -4.82 dB (ss_hot) |

The kit's latch-up and wide-metal rules, measured by `make rules` on the
drawn blocks: the largest distance from N+ outside an NWell to a substrate
tie is 9.62 um (`lna`), 6.00 um (`bias`) and 10.00 um (`buffer`), at most
20 um; the closest space beside a wide line is 0.25 um on Metal1 (`lna`,
at least 0.22 um), 0.34 um on Metal2 (`lna`, at least 0.24 um) and 0.60 um
on Metal5 beside a line wider and longer than 10 um (`lna`, at least
0.6 um). The pictures in `doc/layout/` are made from the built layouts by
`make plots`.

## 3. Running it

The tools must be on PATH: `signoff`, ngspice 45 with its d_cosim and Icarus
support, xschem, Magic, Icarus Verilog, OpenROAD with its flow scripts in
`FLOW_HOME`, GNU make and Python 3 with NumPy, pytest and the klayout
module; `make curves` also needs matplotlib. `PDK_ROOT` must hold
ihp-sg13g2. On a fresh machine `bash .ci/run` installs the Python and Debian
packages and then runs the tests. After that, these commands run the design.

```
make layout     # draws lna, bias and buffer with Magic into build/layout
make rules      # measures the latch-up tie distance and wide-metal spacing on them
make typical    # netlists the cells, builds the sequencer, runs every bench at tt in one signoff sim call
make test       # unit tests, the rules, then signoff run on every configuration in signoff/, then the open items
```

The design-review runs, outside CI, are `make review` (vdd impedance,
comparator trip point, late tone), `make crossings`, `make tripgain`,
`make tripspread` (each mismatch sample's trip gain in both sequences),
`make tripcorners` (the auto-zeroed trip gain and the forced step for an
11 dB trip at every corner), `make mismatch`, `make entry`, `make release`
(the sequencer's start after the entry), `make iip3levels`, `make slips`,
`make startup-faults`, `make vddstep` (a 5 mV supply step after the reading,
both sequences), `make offset` (the comparator's trip point over 20
samples), `make leakage` (the routed sequencer's cell leakage at 125 C),
`make views` (the extraction's devices against the schematic's),
`make convergence` (the time step of the RF transients against 2 ps
references) and `make deq-slip` (the auto-zeroed sequence on a part with its
de-Q resistor cut). The records too long for CI run on
the real-number model with `make model-records`, and `make sheet` and
`make curves` make the datasheet's table and curves; their results are kept
in `doc/records/` and `doc/plots/`. `make coil` prints L and Q of the three
coils, and `make plots` redraws the pictures of the drawn blocks.

## 4. Test pattern

The tester has DC pins, a clock and one CW source at 2.44 GHz. Hold `en`
high. The default sequence runs as follows, with `autozero` low. `en` and
`test_en` must change only while `rst_n` is low, because the sequencer runs
only from a reset given with both high.

1. Hold `rst_n` low with `clk` low and raise `test_en`. Coming from normal
   operation, `ref` drifts high on the tester's channel while `test_en` is
   low and needs up to 2.38 us to settle within 0.5 mV after `test_en` rises
   (ss_cold, 100 ohm and 50 pF channel, `make entry`). Wait 4 us before
   reading `ref`.
2. Read `ref` and force it 10 mV above the reading.
3. Release `rst_n` and run `clk` at 20 MHz. The sequencer strobes the
   comparator with no tone, then raises `tone_req`.
4. At `tone_req`, stop `clk`, start the -25 dBm tone into `rfin`, wait 200 ns
   and restart `clk`.
5. When `done` rises, read `pass`: high for a part whose gain at `rfout` lies
   above the screen's trip gain.

The auto-zeroed sequence holds `autozero` high through reset, forces `ref` at
the reading itself in step 2, and in step 4 raises the force by 10 mV before
it starts the tone. The sequencer runs twenty-one clock cycles of zeroing before
`tone_req`. The datasheet, section 6, gives both sequences edge by edge and
what the tester must hold.

## 5. Sign-off

The project needs the sign-off tool `signoff`, which judges every figure
against the locked limits of the specification and the project's own rows.
Only a last line of SIGNOFF PASS is signed off. The front end and each drawn
block's own configuration end SIGNOFF PASS, and `make test` keeps each
configuration's table in `build/records`, headed by its commit; the tables
of the last CI run are in `doc/records/signoff-*.md`. `make test` prints
`signoff/pending`, which lists the parts of this stage that are still open.
`bash .ci/run` on a clean clone with an empty HOME took 29 minutes 23
seconds of wall time on 8 cores and 197.7 CPU minutes (user plus system
time from `/usr/bin/time`, commit c39c6da), against the 25 minutes
budgeted; the design review, section 7, gives the split.

## 6. Repository

The sources are laid out as in the table below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells `lna`, `bias`, `buffer`, `detector`, `comparator` |
| `layout/` | Magic scripts that draw `lna`, `bias` and `buffer`, the GDS fix-up, the rule script and the picture script |
| `spice/` | the coil model and the top level `gadtest_lna` with the sequencer's d_cosim wrapper |
| `rtl/` | the test sequencer in SystemVerilog |
| `model/` | the real-number SystemVerilog model of the front end and its bench |
| `tb/` | the sequencer's self-checking testbench and reset test |
| `flow/` | the script, constraints and settings that take the sequencer through the stock OpenROAD flow |
| `benches/` | ngspice decks, one for each bench |
| `gadtest/` | measurements that the benches' post scripts run, the model bench, the coil's L and Q, and the datasheet's table, records and curves |
| `signoff/` | the sign-off configurations (front end and each drawn block), the copy of the locked limits and the open items; `signoff/crossings/` holds the crossing corners, run outside CI |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, one note for each design failure, the records of the runs outside CI and the pictures |
