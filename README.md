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
and latches a pass flag.

## 1. Block diagram

The signal path runs along the top and the test path below it. The three
coils are pi models of a published spiral and sit outside the drawn core.

```
 rfin --[Lg 5.4 nH]--+ lna: DC block, M1 + M2 cascode ----- out --+--> buffer ----> rfout (200 fF)
                     |      de-Q rppd, damped decoupling     |    |
       src --[Ls 0.65 nH]-- vss          vdd --[Ld 6.05 nH]--+    +--> detector follower -- rhigh/cmim --> det --+
                                                                                                              |
 bias: constant-gm loop (vbias, vbuf), Vgs/R loop (vdet)     tester <--> ref -- replica -- rhigh/cmim --> rep --+
                                                                                                              v
 clk, rst_n, test_en ---------------------------------> sequencer (d_cosim) <--- decision --- StrongARM comparator
                                                          strobe, tone_req, pass, done
```

## 2. Results

The table below gives the worst figure of each row of the specification over
the four corners of the locked limits (tt at 1.20 V and 27 C, ss_hot at
1.08 V and 85 C, ss_cold at 1.08 V and -40 C, ff_cold at 1.32 V and -40 C).
Every figure is from the schematic, with estimated wire loads and the kit's
pre-layout junction areas, and comes from `signoff run
signoff/gadtest_lna.toml`. The layout and the extracted figures come later.

| Row | Limit | Worst | Corner | View |
|---|---|---|---|---|
| Gain at 2.44 GHz into 200 fF (`ac.gain_db`) | at least 11 dB | 14.9 dB | ss_cold | schematic |
| Largest S11, 2.40 to 2.48 GHz (`ac.s11_db`) | at most -8 dB | -18.3 dB | ss_cold | schematic |
| Noise figure at 2.44 GHz (`noise.nf_db`) | at most 4.5 dB | 3.05 dB | ss_hot | schematic |
| Noise figure, stretch (`noise.nf_db`) | at most 3.5 dB | 2.31 dB | tt | schematic |
| IIP3, tones at 2.44 and 2.48 GHz (`iip3.iip3_dbm`) | at least -12 dBm | -6.75 dBm | ss_cold | schematic |
| Supply power (`chain.power_mw`) | at most 12 mW | 7.10 mW | tt | schematic |
| Stability factor mu, 0.1 to 20 GHz (`stability.mu_min`) | at least 1.0 | 1.21 | ss_cold | schematic |
| Bias start-up (`startup.start_us`) | at most 10 us | 0.63 us | ss_cold | schematic |
| Transient gain of the whole front end (`chain.gain_db`) | at least 11 dB | 16.2 dB at tt, 14.6 dB worst | ss_cold | schematic |
| Detector rise at -25 dBm (`testmode.rise_mv`) | at least 20 mV | 42.1 mV | ss_hot | schematic |
| Detector settling (`testmode.settle_ns`) | at most 100 ns | 55.2 ns | ss_hot | schematic |
| Pass flag with the tone (`testmode.pass_flag`) | 1 | 1 at every corner | all | schematic |
| Pass flag without a tone (`testquiet.pass_flag`) | 0 | 0 at every corner | all | schematic |
| Detector rise, 20 mismatch samples | at least 20 mV | 46.4 mV | tt | schematic |
| Pass and clear flags, 20 mismatch samples | 1 and 0 | right in every sample | tt | schematic |

The real-number model, the sequencer's own bench and its OpenROAD flow are not
built yet, so their rows stand open in `signoff/pending`.

The three coils scale the cited spiral at equal Q, which is 8.81 at 2.44 GHz
for each of them (`make coil`, from the coil model's Y parameters).

## 3. Running it

The tools must be on PATH: `signoff`, ngspice 45 with its d_cosim and Icarus
support, xschem, Icarus Verilog, GNU make and Python 3 with NumPy and pytest.
`PDK_ROOT` must hold ihp-sg13g2. On a fresh machine `bash .ci/run` installs the
Python and Debian packages and then runs the tests. After that, two commands
run the design.

```
make typical    # netlists the cells, builds the sequencer, runs every bench at tt and prints its figures
make test       # unit tests, then signoff run on every configuration in signoff/, then the open items
```

`make review` runs the design-review benches at every corner (vdd impedance,
comparator trip point, late tone), and `make coil` prints L and Q of the
three coils.

## 4. Sign-off

The project needs the sign-off tool `signoff`, which judges every figure
against the locked limits of the specification. Only a last line of
SIGNOFF PASS is signed off. The front end now ends SIGNOFF OPEN, because the
rows listed in `signoff/pending` are not met yet. `make test` prints that list.

## 5. Repository

The sources are laid out as in the table below.

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells `lna`, `bias`, `buffer`, `detector`, `comparator` |
| `spice/` | the coil model and the top level `gadtest_lna` with the sequencer's d_cosim wrapper |
| `rtl/` | the test sequencer in SystemVerilog |
| `benches/` | ngspice decks, one for each bench |
| `gadtest/` | measurements that the benches' post scripts run, and the coil's L and Q |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the open items |
| `tests/` | unit tests, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the design review and one note for each design failure |
