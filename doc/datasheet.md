# gadtest-lna datasheet

## 1. Description

gadtest-lna is a 2.44 GHz low-noise amplifier hard macro for the receiver of a
wireless microcontroller on IHP SG13G2. It is built in sg13_lv MOS and runs
from one supply of 1.08 to 1.32 V over -40 to 85 C. An inductively
degenerated cascode amplifies the 50 ohm antenna signal and an NMOS source
follower drives the 200 fF input of the mixer. Its gain is at least 15.58 dB
at the worst corner with the core drawn and extracted, against the 11 dB of
the specification.

A production test mode lets a tester that has only DC pins, a clock and one
CW source check the gain. A source-follower peak detector on the amplifier's
output node is compared with a matched replica that has no RF input. The
tester reads the replica's level on `ref` and forces it 10 mV higher, and a
StrongARM comparator, clocked by a synthesised test sequencer, decides first
with no tone and then with a -25 dBm tone, and latches a pass flag. A second,
auto-zeroed sequence first trims the detector onto the replica with a 7-bit
current DAC, which removes the pair's and the comparator's offsets and any
supply drift up to the last zeroing strobe.

The input `en` turns the whole macro off. With `en` low the macro draws at
most 0.15 uA at every corner, and it is awake 1.52 us after `en` rises at
the slowest corner.

The macro holds five analog blocks and the sequencer. Three coils are pi
models of a published spiral and sit outside the drawn core.

| Block | Cell | Function | View in the figures |
|---|---|---|---|
| Amplifier core | `lna` | cascode M1 and M2, DC block, gate and cascode feeds, de-Q rppd, damped vdd decoupling | drawn, extracted |
| Bias | `bias` | constant-gm loop for the amplifier and buffer, Vgs/R loop for the detector | drawn, extracted |
| Output buffer | `buffer` | NMOS follower and sink into 200 fF | drawn, extracted |
| Detector | `detector` | detector and replica followers with rhigh and cap_cmim filters, 7-bit trim DAC on the detector's sink | schematic |
| Comparator | `comparator` | StrongARM latch with an SR latch | schematic |
| Sequencer | `sequencer` | both test sequences and the trim register, kit clock gate for the strobe, outputs through kit cells | RTL in d_cosim, routed on sg13g2_stdcell |

## 2. Pins

The pins of the front end `gadtest_lna` are listed in the table below. Levels
are at tt unless a range is given.

| Pin | Direction | Kind | Level | Source or load |
|---|---|---|---|---|
| `rfin` | input | RF | AC coupled inside the core | 50 ohm antenna through the gate coil |
| `rfout` | output | RF | 0.560 V DC at tt | 200 fF mixer input |
| `clk` | input | CMOS | 0 to vdd | tester clock, 20 MHz, stopped during the tone pause |
| `en` | input | CMOS | 0 to vdd | high turns the macro on; low holds both bias loops at zero current and the sequencer in reset |
| `rst_n` | input | CMOS | 0 to vdd | tester; low holds the sequencer in reset |
| `test_en` | input | CMOS | 0 to vdd | tester; high enables the detector's sinks and the sequencer |
| `autozero` | input | CMOS | 0 to vdd | tester; high through reset selects the auto-zeroed sequence, sampled at the first falling edge of `clk` after the release |
| `ref` | inout | analog | in test mode 0.680 V (ss_cold) to 0.987 V (ff_cold), read then forced 10 mV higher | tester meter and force channel, 100 ohm and 50 pF |
| `tone_req` | output | CMOS | 0 to vdd | tester |
| `pass` | output | CMOS | 0 to vdd | tester |
| `done` | output | CMOS | 0 to vdd | tester |
| `vdd` | supply | | 1.08 to 1.32 V | 1 nH and 0.5 ohm lead in every bench |
| `vss` | supply | | 0 V | |

The tester's pins reach the sequencer through 50 ohm with 1 ns edges in
every test bench, and the sequencer's outputs leave through the kit's
standard cells (`sg13g2_buf_2` for the comparator's strobe, `sg13g2_buf_4`
for the pins, `sg13g2_buf_1` for each trim bit), powered from vdd.

The level of `rfout` is its mean over the model bench's transient of the
whole front end at tt (`rfout_dc_v`, extracted core), and that of `ref` is
the settled test-mode level from `make entry`.

## 3. Operating conditions

The macro is specified over the conditions below. The corners of every table
pair them as shown.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 27 C | typical |
| ss_hot | slow | 1.08 V | 85 C | worst case |
| ss_cold | slow | 1.08 V | -40 C | worst case |
| ff_cold | fast | 1.32 V | -40 C | best case |

Five crossings of these ranges (slow and cold with best-case passives, fast
and hot at low supply with either, fast and cold with worst-case passives)
were run once outside CI with the shortest bench of each block. Every row of
the specification holds there; the supply current with `en` low misses its
1 uA target at fast process and 85 C, and by more at 1.32 V than at 1.08 V
(section 4.2, and the design review's section 4).

## 4. Electrical characteristics

The table below gives every row of the specification at every corner, with
the drawn blocks from their schematics (sch) and from their extraction
(ext). The detector and the comparator are not drawn and always run from
their schematics. The ext columns come from one whole
`signoff run signoff/gadtest_lna.toml` of these sources (SIGNOFF PASS), the
sch columns from `make sheet`, which runs the same benches with
`--schematic`. The table was made before the seven-bit trim, the later tone
and the settling referred to the last tone strobe, and was not remade; the
whole signoff run of the present sources is kept in
`doc/records/signoff-gadtest_lna.md` (worst settling 55.98 ns at ss_hot,
worst rise 30.10 mV at ss_hot). Supply power is a row at tt only, so its ext column holds tt
alone.

| Row | Limit | tt sch | tt ext | ss_hot sch | ss_hot ext | ss_cold sch | ss_cold ext | ff_cold sch | ff_cold ext |
|---|---|---|---|---|---|---|---|---|---|
| Gain at 2.44 GHz into 200 fF (dB) | at least 11 | 17.70 | 17.01 | 16.65 | 15.82 | 16.36 | 15.58 | 18.31 | 17.77 |
| Largest S11, 2.40 to 2.48 GHz (dB) | at most -8 | -12.60 | -16.51 | -10.96 | -14.89 | -11.98 | -14.56 | -14.18 | -18.71 |
| Noise figure at 2.44 GHz (dB) | at most 4.5 | 2.18 | 2.26 | 2.88 | 3.02 | 2.18 | 2.32 | 1.60 | 1.64 |
| IIP3, 2.44 and 2.48 GHz (dBm) | at least -12 | -2.61 | -3.72 | -4.68 | -5.61 | -7.85 | -8.94 | -1.33 | -2.33 |
| Supply power (mW) | at most 12 | 7.11 | 7.10 | 4.64 | - | 3.28 | - | 9.97 | - |
| Stability factor mu, 0.1 to 20 GHz | at least 1.0 | 1.34 | 1.27 | 1.24 | 1.19 | 1.21 | 1.17 | 1.44 | 1.35 |
| Bias start-up (us) | at most 10 | 0.04 | 0.04 | 0.16 | 0.16 | 0.29 | 0.29 | 0.00 | 0.00 |
| Transient gain of the whole front end (dB) | at least 11 | 17.64 | 16.91 | 16.55 | 15.65 | 16.07 | 15.18 | 18.25 | 17.68 |
| Detector rise at -25 dBm (mV) | at least 20 | 40.9 | 36.4 | 34.7 | 30.1 | 40.4 | 35.7 | 44.9 | 41.1 |
| Detector settling (ns) | at most 100 | 41.9 | 42.2 | 59.3 | 59.7 | 46.6 | 46.8 | 28.2 | 28.4 |
| Pass flag with the tone | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| Pass flag without a tone | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Model gain against the transistors (dB) | at most 0.5 | 0.023 | 0.028 | 0.020 | 0.030 | 0.000 | 0.013 | 0.020 | 0.024 |

The table is printed by `python3 -m gadtest.sheet` and kept in
`doc/records/sheet.md`. The stretch goal of 3.5 dB noise figure at tt is met
with 2.26 dB (ext). Bias start-up is read after a 10 us supply ramp; at
ff_cold both loops reach 90% of their current before the supply reaches 90%
of its final value, so the figure is 0.

In the mismatch run of the same signoff run (20 samples at tt, extracted
core) the detector rises 33.6 to 40.5 mV, the flag sets with the tone and
stays clear without it in every sample. 20 samples at ss_hot and ff_cold
with the drawn blocks from their schematics (`make mismatch
VIEW=--schematic`, design review R12) give a smallest rise of 31.4 mV and
the right flags in all 80 runs.

### 4.1 Supply current

Each block's supply current in normal operation is taken from device
currents in the same signoff run's `chain` bench (extracted core), with no
source added inside the macro. The test path draws almost nothing with
`test_en` low.

| Corner | lna (mA) | buffer (mA) | bias (mA) | detector (mA) | comparator (mA) | sum (mA) | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 4.172 | 1.519 | 0.203 | 0.001 | 0.000 | 5.896 | 7.10 |
| ss_hot | 3.014 | 1.099 | 0.162 | 0.002 | 0.000 | 4.276 | 4.63 |
| ss_cold | 2.087 | 0.788 | 0.133 | 0.001 | 0.000 | 3.010 | 3.25 |
| ff_cold | 5.321 | 1.956 | 0.245 | 0.001 | 0.000 | 7.524 | 9.96 |

### 4.2 Power-down and wake-up

With `en` low both bias loops are held at zero current: their mirror gates
are pulled to the rails, their start-up branches are off, and `vbias`,
`vbuf` and `vdet` are pulled to vss, so that M1, the buffer's sink and the
detector's sinks carry no current whatever `test_en` is. The sequencer is
held in reset. When `en` rises each loop leaves its zero state through its
own start-up branch. The wake-up is set by M1's gate, which charges through
the rppd gate feed into the DC block.

The table below gives the supply current with `en` low, read from a
transient after the charging currents have died away, and the wake-up from
`en` rising with the supply already up. The wake-up is the time after which
the amplifier's and the buffer's currents stay within 2% of their final
values and both loops have reached 90% of theirs. The amplifier's current is
read in its load coil, the buffer's from its device currents. All figures
are from the whole `signoff run` on the extracted core, without RF.

| Corner | Supply current, `en` low (uA) | With `test_en` high (uA) | Wake-up (us) | Amplifier within 2% (us) | Buffer within 2% (us) | Constant-gm loop start (us) | Vgs/R loop start (us) |
|---|---|---|---|---|---|---|---|
| tt | 0.124 | 0.076 | 1.12 | 1.12 | 0.10 | 0.059 | 0.055 |
| ss_hot | 0.148 | 0.094 | 1.42 | 1.42 | 0.19 | 0.106 | 0.094 |
| ss_cold | 0.074 | 0.033 | 1.52 | 1.52 | 0.20 | 0.124 | 0.083 |
| ff_cold | 0.106 | 0.068 | 0.89 | 0.89 | 0.10 | 0.035 | 0.031 |

The limits are 1 uA and 2 us. At the fast and hot crossings of the ranges
(fast process, 85 C, 1.08 V), run once outside CI by `make crossings`, the
supply current with `en` low is 1.48 uA with best-case and 1.47 uA with
worst-case passives, over the 1 uA target: M1, whose cascode stays on with
its gate fed from vdd, leaks 0.73 uA there. At 1.32 V the current is higher
still, with `test_en` low and high. The wake-up is at most 1.29 us at the
crossings. Section 11 lists the miss.

The simulated sequencer draws nothing from vdd, so the leakage of its
standard cells is added from the kit's Liberty. OpenROAD's power report on
the routed sequencer with the slow Liberty at 1.08 V and 125 C, above every
corner's temperature, gives 141.7 nW of cell leakage, which is 0.131 uA from
vdd (`make leakage`, routed design, each cell's state-dependent leakage
weighted by OpenSTA's default state probabilities). With it the largest
supply current with `en` low at the four corners becomes 0.279 uA at ss_hot
(0.148 uA simulated and 0.131 uA of cell leakage).

With the start-up device of either bias loop left out, in the schematic and
the drawing alike, that loop stays at zero current after `en` rises and the
wake-up row fails. For the Vgs/R loop (M18) this is a planted fault of the
sign-off run. For the constant-gm loop (M7) it ran once by `make
startup-faults` on the extracted bias: at tt the loop's resistor still holds
only 2.4 uV 7 us after `en` rose and the amplifier carries 12.6 nA, so the
wake-up reads 7.0 us, the whole record, and at ss_cold the amplifier's
current is still decaying from a few nA at the end of the record, which the
measurement refuses as unsettled.

## 5. Coils

Every coil is a lumped pi model held outside the drawn core: series Ls, Rs
and Cs, with Cox, Rb and Cb at each port. The load coil takes the values of
the 20 um dummy-fill spiral of "Effects of Dummy patterns and Substrate on
Spiral Inductors for Sub-micron RF ICs", Table I. The gate and source coils
scale every impedance of it by k = L / 6.05 nH, which keeps Q at every
frequency. L and Q at 2.44 GHz are extracted from the model's Y parameters as
L = Im(-1/Y12)/w and Q = -Im(Y11)/Re(Y11) by `make coil`.

| Coil | Instance | Ls | Rs | L at 2.44 GHz | Q at 2.44 GHz |
|---|---|---|---|---|---|
| Load | `Ld`, vdd to `out` | 6.05 nH | 6.60 ohm | 6.18 nH | 8.81 |
| Gate | `Lg`, `rfin` to the core's `in` | 5.40 nH | 5.89 ohm | 5.52 nH | 8.81 |
| Source | `Ls`, the core's `src` to vss | 0.65 nH | 0.709 ohm | 0.664 nH | 8.81 |

## 6. Test mode

### 6.1 Default sequence

The tester needs DC pins, a clock and one CW source at 2.44 GHz. Hold `en`
high and `autozero` low. `en` and `test_en` must change only while `rst_n`
is low.

1. Hold `rst_n` low with `clk` low and raise `test_en`. Coming from normal
   operation, `ref` has drifted high on the tester's channel and needs up to
   2.38 us to settle within 0.5 mV (ss_cold, 100 ohm and 50 pF channel,
   `make entry`). Wait 4 us before reading `ref`.
2. Read `ref` and force it 10 mV above the reading.
3. Release `rst_n` and run `clk` at 20 MHz.
4. When `tone_req` rises, stop `clk`, start the -25 dBm tone into `rfin`,
   wait 200 ns and restart `clk`.
5. When `done` rises, read `pass`.

The sequencer counts falling edges of `clk` after the release of `rst_n`, as
the table below shows. A strobe is one high phase of `clk` passed by the kit's
latch clock gate, and its decision is taken at the next falling edge. The
trim code is held at 0110100, where the detector and the replica balance.

| Step | Falling edges | What happens |
|---|---|---|
| Quiet | 1 to 6 | two idle cycles, then strobes in cycles 3 to 6; any decision other than 0 clears the pass condition |
| Tone request | 6 | `tone_req` rises and stays high |
| Tone | 7 to 12 | two idle cycles, then strobes in cycles 9 to 12; any decision other than 1 clears the pass condition |
| Done | 13 | `pass` is latched and `done` rises; both hold until reset |

`en`, `rst_n` or `test_en` low resets `tone_req`, `pass` and `done` at once.
The reset also masks the clock gate's output, so a strobe under way when
reset arrives ends at once; its decision is ignored. The sequencer runs only
from a reset during which `en` and `test_en` were both high, in either order
of rising. After `en` or `test_en` has been low, the sequencer stays in reset
until `rst_n` has been low again with both high, so that a sequence never
restarts on a bias that is still waking up. An unresolved decision, which
only a simulation can give, counts as a failing one in the quiet and the
tone strobes alike.

The transistor bench `testrelease` runs the pattern's entry without a tone
(`make release`, extracted core, ss_cold and ff_cold). With `rst_n` released
4 us after `test_en` rose, the comparator gets its eight strobes and `done`
rises 675 ns after the release at both corners. With `test_en` raised 0.5 us
after the release while `clk` runs, no strobe, `tone_req` or `done` follows
in the next 2 us.

### 6.2 Auto-zeroed sequence

With `autozero` high through reset the sequencer first trims the detector
onto the replica. The detector's sink carries a binary-weighted current DAC
of 127 units from the same mirror, and the replica's sink a fixed leg of 52
units, so that the pair balances at code 52 (0110100). A set bit adds sink
current, which pulls `det` down. The pattern differs from the default
sequence in the force and the number of clock cycles before the pause.

1. Hold `rst_n` low with `clk` low, raise `test_en` and `autozero`, and wait
   4 us as in the default sequence.
2. Read `ref` and force it at the reading itself.
3. Release `rst_n` and run `clk` at 20 MHz.
4. When `tone_req` rises, stop `clk`, raise the force on `ref` by 10 mV, start
   the -25 dBm tone, wait 170 ns or more after the tone and restart `clk`.
5. When `done` rises, read `pass`.

Each zeroing step takes three clock cycles. A trial code set at a falling
edge is strobed in the high phase after the second falling edge that
follows, 125 ns later, and the decision at the end of that strobe keeps or
clears the bit and sets the next trial bit. The edges are listed in the
table below.

| Step | Falling edges | What happens |
|---|---|---|
| Reset | | the code is 1000000, the first trial |
| Zero | 1 to 21 | strobes in cycles 3, 6, 9, 12, 15, 18 and 21, MSB first; a decision of 1 (`det` above `rep`) keeps the bit |
| Tone request | 21 | the code is held, `tone_req` rises |
| Tone | 22 to 27 | two idle cycles, then strobes in cycles 24 to 27; any decision of 0 clears the pass condition |
| Done | 28 | `pass` is latched and `done` rises |

A code that ends at 0 or 127, which every zeroing decision being equal
gives, means an offset beyond the trim's range, and the pass condition is
cleared. `autozero` is sampled at the first falling edge after the release
and ignored from then on.

The trim's transfer is judged by the `dactrim` bench, which steps the code
pins from 0 to 127 through kit buffers, 150 ns per code, and reads `det`
minus `rep` at the end of each code, with no tone. The range is judged at
codes 1 and 126, the last codes that the sequencer accepts, and must reach
8 mV on either side. The range is set at -40 C and the step at 85 C, because
a sink change moves `det` by the log of the current ratio and the thermal
voltage grows by 1.54 times over the range. The table below gives one run
at each corner, with the detector and the comparator from their schematics
(`signoff sim signoff/gadtest_lna.toml dactrim --corner
tt,ss_hot,ss_cold,ff_cold --samples 0`). Holding each code for 300 ns gave
the same figures at ss_hot to five digits.

| Corner | `det` - `rep` at code 1 (mV) | `det` - `rep` at code 126 (mV) | Mean step (mV) | Step at the balance (mV) | Largest step (mV) | Span of the sink current | Follower current at code 52 (uA) |
|---|---|---|---|---|---|---|---|
| tt | +11.83 | -11.81 | 0.189 | 0.193 | 0.286 | 2.30 | 8.48 |
| ss_hot | +14.10 | -13.71 | 0.223 | 0.226 | 0.344 | 2.40 | 6.26 |
| ss_cold | +10.86 | -10.30 | 0.170 | 0.172 | 0.272 | 2.57 | 7.35 |
| ff_cold | +9.44 | -9.72 | 0.154 | 0.156 | 0.225 | 2.21 | 12.01 |

The limit of the largest step is 0.4 mV. The largest steps lie at code 0,
where the sink current is smallest, so the zeroing steps there settle
slowest as well.

The residual that the zeroing leaves is measured by the `zeroing` bench on
the detector, the comparator, the bias and the sequencer with no RF: `det`
minus `rep` is sampled before each zeroing strobe, the comparator's trip
point is bracketed by the decisions, and the residual is the distance from
the final level to the farther end of that bracket. The bench's
`force_offset` moves the tester's force off the reading, which stands for an
offset of the pair that the trim must cancel. The table below gives the
residual and the final code at each corner (`signoff sim
signoff/gadtest_lna.toml zeroing --corner tt,ss_hot,ss_cold,ff_cold
--samples 0 --at force_offset=-8m,0,8m`, schematic detector and comparator,
extracted bias).

| Corner | Force 8 mV below (mV, code) | Force at the reading (mV, code) | Force 8 mV above (mV, code) | vdd stepped 5 mV after the reading (mV, code) |
|---|---|---|---|---|
| tt | 0.151, 97 | 0.194, 51 | 0.249, 16 | 0.168, 76 |
| ss_hot | 0.181, 90 | 0.229, 51 | 0.286, 20 | 0.199, 73 |
| ss_cold | 0.127, 104 | 0.172, 51 | 0.236, 13 | 0.144, 80 |
| ff_cold | 0.119, 107 | 0.157, 51 | 0.209, 9 | 0.133, 82 |

The limit is 0.6 mV. The rows judge the force offsets at every corner and
the vdd step at tt. A 5 mV step of vdd moves `det` by about 4.5 mV, so with
the force also 8 mV below the reading the code pins at 127 and the part
fails at tt, ss_cold and ff_cold, as it must beyond the range. Over the 20
mismatch samples at tt the residual lies between 0.174 and 0.228 mV with
final codes from 38 to 69 (`signoff sim signoff/gadtest_lna.toml zeroing
--corner tt --samples 20`).

### 6.3 Tester requirements

The table below lists what the tester must hold and what a deviation costs.
The slopes come from the real-number model's detector law at tt (`make
model-records`): the trip moves 1.0 dB per dB of tone, and near the 10 mV
threshold the detector rises 2.0 mV per dB, so 1 mV of forced step moves the
trip by 0.50 dB.

| Quantity | As simulated | Effect on the trip |
|---|---|---|
| Tone level at `rfin`, available power into 50 ohm | -25 dBm | 1.0 dB per dB of tone error |
| Step forced above the reading | 10 mV, 10 ns after the reading | 0.50 dB per mV of step error |
| Step added in the pause, auto-zeroed sequence | 10 mV; 10.9 mV at 27 C and 85 C, 14.8 mV at -40 C for slow and 11.1 mV for fast parts put the trip at 11.0 dB (section 6.4) | 0.50 dB per mV of step error |
| Wait from `test_en` rising to the reading | 4 us, 1.68 times the 2.38 us that `ref` needs to settle within 0.5 mV (ss_cold) | the drift left at the reading moves the threshold, 0.50 dB per mV |
| Force to release of `rst_n` | 490 ns | not simulated shorter |
| `clk` | 20 MHz, 24 ns high phase, 1 ns edges, low at the release | a shorter high phase is not simulated |
| Tone settled before `clk` restarts | started at the beginning of the 200 ns pause (170 ns before the restart in the auto-zeroed sequence) | `det` settles in at most 55.98 ns (ss_hot, whole signoff run), and in 80.96 ns with the trim held at code 0 (a single run at ss_hot on a copy with the code pins tied low, with the settling figure as defined before it was referred to the last tone strobe) |
| Supply from the reading to the last strobe, default sequence | held | 0.90 mV of `det` - `rep` per mV of vdd, 0.45 dB |
| Supply from the last zeroing strobe to the last strobe, auto-zeroed sequence | held | as above; a 5 mV step before the zeroing moved the level before the tone by 0.12 mV |

The vdd figures come from `make vddstep` (section 12).

### 6.4 Trip gain

With the -25 dBm tone the default sequence's flag sets for a part whose gain
at `rfout` lies above the trip gain in the table below. The transistor
figures are from `make tripgain` (tone stepped in 2 dB steps on the nominal
part), the model's from `make model-records` (section 7). The transistor
trip records (`doc/records/tripgain-*.txt`, `tripspread.txt`) were made
before the sequencer's strobe gate became the kit's cell and before the trim
DAC was added; they were not rerun. The auto-zeroed sequence's trip gain at
every corner is in the second table below.

| Corner | Transistors, schematic (dB) | Transistors, extracted (dB) | Model (dB) | Tone that puts the trip at 11 dB (model) |
|---|---|---|---|---|
| tt | 10.66 | | 10.73 | -25.27 dBm |
| ss_hot | 10.61 | | 10.73 | -25.27 dBm |
| ss_cold | 9.33 | 9.21 | 9.18 | -26.81 dBm |
| ff_cold | 10.54 | | 10.50 | -25.51 dBm |

The trip gain of the nominal part lies between 9.2 and 10.8 dB at every
corner, so the flag fails every nominal part whose gain has fallen some 5 to
7 dB below its own corner's. A part whose gain lies between its trip gain and the 11 dB row still
passes. A tester that wants the trip at the row raises the tone to the level
in the last column.

Each part's trip moves with the offsets of the detector pair and the
comparator, which the auto-zeroed sequence removes. The table below gives
the trip gain of 20 mismatch samples at tt, each with its own gain and its
tone bisected to 0.23 dB (`make tripspread`, schematic, the sources with the
seven-bit trim before the later tone; record in
`doc/records/tripspread.txt`).

| Sequence | Mean (dB) | Sigma (dB) | Range (dB) |
|---|---|---|---|
| Default | 10.46 | 0.94 | 8.91 to 11.86 |
| Auto-zeroed | 10.65 | 0.10 | 10.45 to 10.87 |

The auto-zeroed sequence's trip gain for the nominal part with the 10 mV
step is given in the table below, with the step that the tester must force
in the pause instead to put the trip at 11.0 dB, found by bisection of the
step to 0.1 mV at the tone of an 11 dB part (`make tripcorners`, schematic,
these sources with the later tone; record in `doc/records/tripcorners.txt`).
The detector's conversion grows as the temperature falls, so the step
depends on the test temperature.

| Corner | Gain at `rfout` (dB) | Trip gain with 10 mV (dB) | Step for an 11.0 dB trip (mV) | Rise of an 11 dB part (mV) |
|---|---|---|---|---|
| tt, 27 C | 17.70 | 10.56 | 10.92 | 10.45 |
| ss_hot, 85 C | 16.65 | 10.68 | 10.86 | 10.70 |
| ss_cold, -40 C | 16.36 | 8.98 | 14.83 | 14.30 |
| ff_cold, -40 C | 18.31 | 10.46 | 11.08 | 10.49 |

The step lies 0.2 to 0.6 mV above the rise, because the tone strobes trip
the comparator slightly off the level that the zeroing strobes found.

The default sequence's spread is the resolution of its screen. The
auto-zeroed sequence's sigma lies near the bisection's step and within the
0.4 dB aimed at. Both records read the trip about 0.2 dB high, because the
test sequences' time step reads the rise about 4% low against a 2 ps
reference (section 11).

### 6.5 What the flag does not see

The flag reports the gain of the amplifier core at its output node, measured
against the 10 mV step. It does not see:

- the output buffer, which lies behind the detector's tap;
- detuning or coil loss that costs little gain, because the de-Q resistor
  holds the output node's Q near 1;
- the noise figure, S11 and linearity;
- a loss of gain smaller than the spread above.

The comparator's noise is not part of the spread: ngspice has no periodic
noise analysis and its devices are silent in transient.

## 7. Real-number model

A real-number SystemVerilog model of the front end (`model/`) runs in Icarus
on a grid of 16 samples a period of 2.44 GHz. Its blocks follow the
equations below, with x the available source voltage (Vs/2) and n a seeded
Gaussian input noise.

| Block | Equation | Coefficients |
|---|---|---|
| Amplifier core | node = a1 (x + n) + a3 (x + n)^3, n^2 = (F - 1) k T0 R B | `core_a1`, `core_a3`, `core_nf_db` |
| Buffer | rfout = a1 node + a3 node^3, referred to its own gate | `buffer_a1`, `buffer_a3` |
| Detector | det - rep = scale A^power - 10 mV, A the node's amplitude, reached with one time constant | `detector_scale`, `detector_power`, `detector_tau_ns` |
| Comparator | decision = det - rep > 0 at the strobe's rise | offset 0 |

The `model` bench takes every coefficient from block runs at the same corner
on the netlists that signoff simulates (`lna`, `bias` and `buffer`
extracted):

- the core with its coils and bias, loaded by the buffer, the detector and
  the comparator: a1 from an AC analysis, the noise figure to `rfout` from
  `.noise`, a3 from the IM3 product's ratio to the fundamental in a two-tone
  transient at -30 dBm a tone, and the output impedance;
- the buffer, driven from the core's output impedance into 200 fF: a1 from an
  AC analysis and a3 from a two-tone transient, both referred to its gate;
- the detector in test mode, driven from the same impedance and loaded by
  the comparator and the tester's channel: its rise at the node amplitude
  that the -25 dBm tone gives and at half of it, which lies near the 10 mV
  rise.

The model then runs a -30 dBm tone, and the whole transistor front end runs
the same tone at the same corner. The table below gives the coefficients and
the agreement from the signoff run of section 4 (extracted core).

| Corner | core a1 | core a3 (1/V^2) | buffer a1 | buffer a3 (1/V^2) | scale | power | tau (ns) | Model gain (dB) | Transistor gain (dB) | Error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9.256 | -38.7 | 0.769 | -0.28 | 0.803 | 1.728 | 14.5 | 17.02 | 16.99 | 0.028 |
| ss_hot | 8.454 | 13.4 | 0.734 | -0.56 | 0.847 | 1.787 | 20.7 | 15.82 | 15.79 | 0.030 |
| ss_cold | 8.105 | 14.4 | 0.744 | -1.28 | 0.920 | 1.693 | 16.2 | 15.53 | 15.52 | 0.013 |
| ff_cold | 9.725 | -65.2 | 0.798 | -0.15 | 0.769 | 1.662 | 9.9 | 17.78 | 17.76 | 0.024 |

The model's IIP3 sits beside the transistors' in the table below. The noise
figure is the model's input, not a result: the core's `.noise` figure at the
corner is given to the model, so that column equals the noise row by
construction.

| Corner | Model IIP3 (dBm) | IIP3 row, ext (dBm) | Noise figure given to the model (dB) | Noise row, ext (dB) |
|---|---|---|---|---|
| tt | -4.25 | -3.71 | 2.26 | 2.26 |
| ss_hot | -6.06 | -5.61 | 3.02 | 3.02 |
| ss_cold | -9.34 | -8.95 | 2.32 | 2.32 |
| ff_cold | -2.66 | -2.32 | 1.64 | 1.64 |

The records too long for CI run on the model (`make model-records`, kept in
`doc/records/model-*.txt`): gain compression from -40 to -15 dBm, IM3 against
level from -40 to -15 dBm a tone, and the trip gain against tone level from
-34 to -18 dBm, at each corner. The input 1 dB compression point is
-19.08 dBm at ss_cold and -15.85 dBm at ss_hot, and lies above -15 dBm at tt
and ff_cold. The cubic holds to about its 1 dB point, so the sweeps stop
at -15 dBm.

The model's agreement row checks how it composes the blocks. A slip inside a
block moves the model and the transistors together, so the planted detector
slip is aimed at the transistor row `detector_rise` (design review, R17).

## 8. Sequencer

The sequencer is synthesisable SystemVerilog (`rtl/sequencer.sv`). Its
flops take the falling edge of `clk`. The strobe is made by the kit's latch
clock gate `sg13g2_lgcp_1`, whose output passes an `sg13g2_and2_1` with the
internal reset, so that `strobe` is low from the moment `en`, `rst_n` or
`test_en` falls. The kit's latch with reset `sg13g2_dllrq_1` arms the
sequencer: it is transparent while `rst_n` is low and cleared while `en` or
`test_en` is low, and the internal reset lasts until it holds 1 at the
release of `rst_n`. In every transistor bench it runs in Icarus through
d_cosim, compiled with the kit's Verilog cell models, and its outputs leave
through the kit's transistor-level cells (section 2).

| Port | Direction | Function |
|---|---|---|
| `clk`, `rst_n`, `test_en`, `en`, `autozero` | input | from the macro's pins |
| `decision` | input | comparator output, 1 when `det` lies above `rep` |
| `strobe` | output | comparator clock |
| `tone_req`, `pass`, `done` | output | to the macro's pins |
| `code[6:0]` | output | trim code of the detector; 0110100 in the default sequence and in reset with `autozero` low, 1000000 in reset with it high |

Its own testbench (`tb/sequencer_tb.sv`) runs both sequences around the
real-number model with the tt coefficients of section 7, read from a file
that `make model-records` writes. A healthy part passes; a part 8 dB low in
gain, no tone, a tone that starts after the tone strobes, a tone on from the
start, a single strobe that decides against the rest of its phase, `rst_n`,
`test_en` or `en` dropped in the middle of a sequence, and a clock held in
its pause for 100 cycles each give the right flag and `done`. In the
auto-zeroed sequence the model's comparator carries offsets of +-5 and
+-6.9 mV, which the trim cancels to within one LSB, and +-12 mV, which pins
the code and must fail. The reset test (`tb/reset_tb.sv`) starts 24 trials
from unknown or scrambled states with a fixed seed and fails on any unknown
output from the moment reset is asserted.

The entry into the test mode has cases of its own. `test_en` or `en`
raised 1 us after `rst_n` fell, in both sequences, must run to `done` with
the flag of a healthy part. `en` and `test_en` raised with `rst_n` high,
from normal operation or after a drop in the middle of a sequence, must
leave every output at its reset value and give no strobe for 32 cycles of
`clk`. A decision held unknown or floating over a whole sequence, over the
quiet strobes or the zeroing alone, or over the tone strobes alone must
never set `pass`. In the reset test, a trial that holds `en` or `test_en`
low through the reset raises it after the release, where the outputs must
stay at their reset values, and then again under a second reset.

The sequencer goes through the kit's stock OpenROAD flow onto sg13g2_stdcell
by `flow/run.sh`, timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners with a 5% derate. The figures below are from the signoff run
of section 4.

| Figure | Value | Limit |
|---|---|---|
| Failed checks of the sequencer bench | 0 | 0 |
| Unknown outputs after reset | 0 | 0 |
| Route violations | 0 | 0 |
| Worst setup slack (slow corner) | 13.70 ns | at least 0 |
| Worst hold slack (fast corner) | 0.1307 ns | at least 0 |

## 9. Layout

The amplifier core, the bias and the buffer are drawn in Magic Tcl
(`layout/*.tcl`), clean in the kit's DRC and matched in LVS, and extracted
with capacitance only. The coils are not drawn: the core's `in`, `src`,
`out` and vdd pins sit on its edge on the upper metals.

| Block | Size (um) | Area (mm2) | Pins |
|---|---|---|---|
| `lna` | 231.24 x 345 | 0.0798 | `in src out vbias vdd vss` |
| `bias` | 110.4 x 66.69 | 0.0074 | `vbias vbuf vdet en vdd vss` |
| `buffer` | 23 x 17.8 | 0.0004 | `in out vb vdd vss` |

![Amplifier core layout](layout/lna.png)

The amplifier core `lna`, drawn from the built GDS by `make plots`; the bias
and the buffer are in `doc/layout/` beside it. The bias holds its
power-down inverter and switches within its earlier outline.

The kit's latch-up and
wide-metal rules are also measured by the project's own script
(`make rules`): the largest distance from N+ outside an NWell to a
substrate tie is 10.00 um (20 um allowed).

## 10. Curves

The curves below are drawn by `python3 -m gadtest.curves` (`make curves`)
from `signoff sim` runs of these sources on the extracted core and from the
records of sections 6 and 7.

![Gain and S11 against frequency](plots/gain_s11.png)

Gain into 200 fF and S11 from 1 to 4 GHz at every corner (`sweep`).

![Noise figure against frequency](plots/noise_figure.png)

Noise figure from 1.44 to 3.44 GHz at every corner (`noisesweep`).

![Test-mode waveform](plots/test_waveform.png)

`det`, `rep`, the strobe and `pass` through the test sequence at tt
(`testmode`). `rep` sits 10 mV above `det` while there is no tone; with the
tone `det` rises above it.

![Trip gain against tone level](plots/trip_gain.png)

Trip gain at `rfout` against tone level on the model at every corner, with
the transistors' trip gain with the -25 dBm tone (schematic).

## 11. Not met or not checked

- CI takes 29 minutes 23 seconds of wall time on 8 cores, over the 25
  minutes budgeted (section 12).
- The supply current with `en` low is 1.48 uA at fast process, 85 C and
  1.08 V, and higher at 1.32 V, over the 1 uA target (section 4.2).
- The comparator's kickback reaches 2.55 mV at ff_cold on the tone strobes,
  over the 1 mV of the design review's budget; the flags stay right at every
  corner and in every sample. The comparator's trip point behind the
  detector's filters spreads with a sigma of 1.20 mV over 20 samples at tt
  (`make offset`).
- The core's fingers keep their full-length source and drain straps, which
  load M1's drain with 254 fF of wiring (design review, R27).
- Against references with a fixed 2 ps maximum step, the test sequences'
  time step reads the detector's rise 3.9% (tt), 5.5% (ss_hot) and 4.0%
  (`autotone`, tt) low, and no cheaper or dearer setting tried holds within
  1% (`make convergence`). The flags agree with the references in every
  run. The rise rows therefore hold with that much more margin than printed,
  and the trip records read about 0.2 dB high, since 4% of the 10 mV step is
  0.4 mV at 2.0 mV per dB. The ff_cold reference was not run.
- The extraction without its wiring capacitance gives 17.41 dB of gain at tt
  against the schematic's 17.70 dB, 0.30 dB apart rather than within the
  0.1 dB aimed at, because the kit's device parameters differ between the
  two views (design review, R48, `make views`).
- `ref` needs 2.38 us to settle within 0.5 mV after `test_en` rises at
  ss_cold, so the pattern's 4 us wait leaves 1.68 times that, not twice.
- The trim's range covers 8 mV of offset, but not 8 mV together with a 5 mV
  supply step between the reading and the zeroing: the code then pins at 127
  and the part fails at tt, ss_cold and ff_cold (section 6.2).
- The auto-zeroed sequence with a part whose de-Q resistor was cut to a
  quarter once stopped with "Timestep too small" in the zeroing at ff_cold.
  With the seven-bit trim and trapezoidal integration it finishes (`make
  deq-slip`, flag 0, rise 5.18 mV), so the stop was not reproduced and its
  cause is not known. It was not rerun after the auto-zeroed decks moved to
  gear integration.
- The detector and the comparator are not drawn, and the macro is not
  assembled: no layout holds the drawn blocks, the detector, the comparator
  and the routed sequencer together, so no DRC or LVS of the whole macro was
  run.
- In the default sequence the trip gain of the nominal part lies under 11 dB
  at every corner, and its spread over mismatch (sigma 0.94 dB, `make
  tripspread`) exceeds the 9 to 11 dB window, so the screen passes some
  parts under the gain row and fails some above it. The auto-zeroed
  sequence's spread is 0.10 dB.
- The comparator's noise is not simulated (section 6.5).
- The sequencer's routed timing uses the flow's one RC extraction rule set,
  not separate worst and best RC.
- The mismatch run on the extracted core is at tt; at ss_hot and ff_cold it
  ran once outside CI, with the drawn blocks from their schematics, on the
  sources before the trim and the power-down (design review, R12).
- The crossings of the ranges ran `ac`, `noise`, `startup`, `powerdown`,
  `wakeup`, `testquiet` and `testmode` only, not the auto-zeroed sequence,
  the model or the logic.

## 12. Runs

Every figure above names the run that made it, from the list below.

| Run | Command | Figures |
|---|---|---|
| Sign-off | `signoff run signoff/gadtest_lna.toml` | section 4 ext columns, supply current, power-down and wake-up, auto-zeroed residuals, model agreement, sequencer figures |
| Sign-off record | `make test`, kept in `doc/records/signoff-*.md` | every row of every configuration, with the commit it ran on |
| Schematic | `make sheet` | section 4 sch columns |
| Curves | `make curves` | section 10 |
| Model records | `make model-records` | sections 6.3, 6.4 and 7 records |
| Trip | `make tripgain`, `make tripgain TRIPAT=ss_cold`, `make tripspread` with `VIEW=--schematic` where marked | section 6.4 |
| Trim transfer | `signoff sim` of the `dactrim` bench at each corner, single runs | section 6.2 |
| Trip search | `make tripspread`, `make tripcorners` | section 6.4 |
| Views of the extraction | `make views` | section 11 |
| Time step | `make convergence`, kept in `doc/records/convergence.md` | section 11 |
| De-Q slip | `make deq-slip` | section 11 |
| Supply step | `make vddstep` | section 6.3 |
| Comparator offset | `make offset` | section 11 |
| Coils | `make coil` | section 5 |
| Test entry | `make entry` | sections 2 and 6.1 |
| Sequencer start after the entry | `make release` | section 6.1 |
| Sequencer leakage | `make leakage` | section 4.2 |
| Start-up faults | `make startup-faults` | section 4.2 |
| Mismatch | `make mismatch VIEW=--schematic` | section 4 |
| Crossings | `make crossings` | sections 3 and 4.2 |
| Rules | `make rules` | section 9 |
| Pictures | `make plots` | section 9 |

`bash .ci/run` on a clean clone with an empty HOME took 29 minutes 23
seconds of wall time on 8 cores and 197.7 CPU minutes on commit c39c6da, and
ended with exit 0, every configuration SIGNOFF PASS. The wall time is over
the 25 minutes of this stage's budget (design review, section 7).
