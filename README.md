# Boot oscillator

A 50 MHz two-capacitor relaxation oscillator for IHP SG13G2, built from sg13_lv devices for a 1.08 to 1.32 V supply and -40 to 105 C. It is the fail-safe and boot clock of an application processor. After one production trim at 1.2 V and 27 C it holds its frequency within 3% over supply and temperature. Its comparators are continuous-time chains that use slew-rate amplification, after Analysis and Design of Continuous-Time Comparator (T. Miki, IEICE Transactions on Electronics, 2021), so their delay is a small and steady share of the 10 ns half-period.

```
  iref (20 uA in)   vref (0.70 V, 5 kohm outside)   en  pd   trim[3:0]
        |                |                           |   |     |
   +----v----+           +-- 2 pF cap_cmim           |   |     |
   |  bias   |--ichg_a--> node_a [timing_cap a] <----+---+-----+--- rst_a
   |  tree   |--ichg_b--> node_b [timing_cap b] <----+---+-----+--- rst_b
   +---------+              |                 |      |   |         |
    |  ^  vbn         [comparator a]    [comparator b] <-- arm_a/b  |
    |  |  +-----------> cmp_a            cmp_b       |   |         |
    |  |                   |                |        |   |         |
    |  |              +----v----------------v--------v---v-+       |
    |  +- bias_off ---|            phase_latch             |-------+
    +---- bias_ready->|                                    |
                      +-----------------+------------------+
                                        |
                                       clk
```

A cascoded PMOS mirror copies five times the reference current into two cap_cmim timing capacitors. While one capacitor charges, the other is held at ground by its reset switch. When the charging node passes `vref`, its comparator sets the NAND latch, which swaps the roles of the two capacitors. Each half-period is the ramp time C·(0.70 V - V0)/I plus the loop delay from the crossing to the reset switch. A 4-bit binary array of cap_cmim units trims the capacitance on both nodes.

| port | direction | description |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `iref` | input | 20 uA reference current into the pin, which sits one NMOS Vgs above `vss` |
| `vref` | input | 0.70 V threshold from a 5 kohm source, decoupled on chip by 2 pF |
| `en` | input | high to run, low for standby with `clk` low after the current high phase |
| `pd` | input | high for power-down: the bias and comparators are off, `iref` is sunk to `vss` and `clk` is low |
| `trim3` to `trim0` | input | binary trim code, a higher code gives a lower frequency |
| `clk` | output | 50 MHz clock, high in phase A |

In standby (`en` low) the bias and both comparators stay on, so that an enable is a release: the first edge comes about 10 ns after `en` rises, and the IP draws 963 uA at typical. In power-down (`pd` high) it draws 0.30 uA at typical and at most 3.54 uA at every corner with the reference source off. After power-on and after `pd` falls, a fast-start path restarts the bias, and the bias tree raises `bias_ready`, which lets the latch start, only once its charging current is within 1% of its final value, 0.48 to 0.50 us later. With `en` high the first edge follows 502 to 514 ns after `pd` falls; raise `en` 0.5 us or more after power-on or after `pd` falls, and the first edge comes within 15 ns of it. A mirror-gate filter of 1.5 kohm of rppd and 14.1 pF of PMOS gate capacitance to `vdd` lowers the period jitter estimate from 10.2 to 8.5 ps at typical.

## Results

The comparator is drawn in Magic, and every whole-oscillator figure is on transistors with its extraction (capacitance only); the other blocks are schematics with estimated wire loads. The source column says which. The rows are the specification's, and the limits are those of `signoff/boot_osc.limits.toml`.

| row | limit | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C | ff, 1.32 V, 105 C | source |
|---|---|---|---|---|---|
| frequency at code 8 | 47.5 to 52.5 MHz at tt, 40 to 62.5 MHz | 48.85 MHz | 44.58 MHz | 53.33 MHz | extracted, `osc` |
| error at the best code | at most 1% | 0.70% (code 7) | 0.36% (code 2) | 0.41% (code 12) | extracted, `trim` |
| largest trim step | at most 2% | 1.80% | 1.82% | 1.77% | extracted, `trim` |
| drift over supply and temperature | at most 3% | 1.87% | 2.10% | 1.94% | extracted, `trim` |
| comparator delay at 80 V/us, -40 to 105 C | at most 1.2 ns | 0.838 ns | 0.905 ns | 0.778 ns | extracted, `comparator` |
| duty cycle | 47 to 53% | 50.42% | 50.62% | 50.35% | extracted, `osc` |
| duty cycle, 8 mismatch samples (own row) | 47 to 53% | 50.19 to 50.53% | | | extracted, `duty_mismatch` |
| first edge after enable | at most 50 ns | 10.54 ns | 11.69 ns | 9.60 ns | extracted, `osc` |
| worst cycle from the tenth on | at most 1% | 0.033% | 0.048% | 0.027% | extracted, `osc` |
| comparator offset sigma, 30 samples | at most 3 mV | 2.41 mV (2.23 mV on the extraction) | | | schematic, `offset` |
| supply current | at most 1.1 mA at tt | 1.000 mA | 0.960 mA | 1.036 mA | extracted, `osc` |
| model against transistors | at most 2% | 0.117% | 0.136% | 0.097% | model and extracted, `model` |
| calibration error after lock (own row) | at most 1% | 0.775% (code 6) | 0.107% (code 1) | 0.391% (code 12) | model, `model` |
| worst error after lock over 33 glitches on `ref_clk` (own row) | at most 1% | 0.775% | | | model, `calibration` |
| largest tracking band (own row) | at most 58 counts | 50 counts | | | model, `calibration` |
| first edge and tenth cycle at a held code 2 (own rows) | 50 ns, 1% | 9.56 ns, 0.020% | 10.62 ns, 0.026% | 8.72 ns, 0.011% | extracted, `osc_held` |
| power-down current, reference source off (own rows) | 1 uA at tt, 10 uA | 0.30 uA | 0.22 uA | 3.54 uA | extracted, `pd_current` |
| first edge after `pd` falls (own row) | at most 1 us | 502 ns | 508 ns | 514 ns | extracted, `wake` |
| worst period from 2 us after `pd` falls (own row) | at most 1% | 0.027% | 0.035% | 0.012% | extracted, `wake` |
| shortest `clk` pulse and stop time as `pd` rises (own rows) | 8 ns, 60 ns | 10.17 ns, 29.1 ns | 11.10 ns, 32.4 ns | 9.33 ns, 8.2 ns | extracted, `pd_disable` |
| `en` 0.5 us after a 20 ns power-on ramp: first edge, tenth cycle on (own rows) | 50 ns, 1% | 10.54 ns, 0.024% | 11.73 ns, 0.013% | 9.59 ns, 0.080% | extracted, `power_on` |
| `en` tied high through a 20 ns and a 2 us ramp: tenth cycle on (own rows) | 1% | 0.024%, 0.40% | 0.005%, 0.24% | 0.083%, 0.71% | extracted, `power_on_en_high`, `power_on_slow` |
| `en` 0.5 us after `pd` falls: first edge, tenth cycle on (own rows) | 50 ns, 1% | 10.54 ns, 0.025% | 11.73 ns, 0.008% | 14.50 ns, 0.088% | extracted, `wake_enable` |
| charging current error from `bias_ready` on, after `pd`, 2 ns of `pd`, power-up (own rows) | 1% | 0.03, 0.17, 0.06% | 0.46, 0.35, 0.48% | 0.18, 0.09, 0.12% | schematic, `bias_restart` |
| period jitter (stretch) | at most 5 ps rms | 8.47 ps | 8.05 ps | 9.25 ps | extracted, estimate from .noise, `jitter` |
| comparator area | | 1,147.7 um2 | | | layout |

The figures come from `signoff sim signoff/boot_osc.toml BENCH --corner NAME`, one bench at one corner, run on the netlists of this revision, and the comparator's delay from `signoff sim signoff/comparator.toml comparator`; the datasheet names each run folder, compares the extracted figures with the schematic ones, gives the spare trim codes, the project's own rows and the crossings table. The period jitter misses its stretch goal, which gates nothing.

A calibration controller in synthesisable SystemVerilog (`rtl/calibration.sv`) searches the trim code once after power-on against a 32.768 kHz reference, with a neighbour check, and then tracks temperature by one code at a time. Its self-checking testbench and reset test run in Icarus around the real-number model of the oscillator (`rtl/boot_osc_model.sv`), whose parameters the `model` and `calibration` benches simulate from the blocks. It ignores a runt, missing or extra edge on the reference and drops `locked` when the reference stops, and its first lock comes 1.27 ms after power-on reset. The kit's stock OpenROAD flow hardens it at slow and fast corners with a 5% derate: no route violation, setup slack 6.43 ns, hold slack 0.067 ns.

The project's own rows hold power-down and wake-up, the restarts from power-on and power-down, the disable sequence and recovery, the duty cycle under mismatch, the start-up at a held code, the charging current, the calibration's lock at every corner, and check that arming a comparator takes no charge from the bias. The comparator's own configuration, `signoff/comparator.toml`, runs its DRC, LVS, extraction and delay, and holds LU.b and the wide-metal spaces, measured by the project's own script, to rows of its own.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice, Magic, KLayout and its Python module, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sign-off command `signoff`, which the project needs and does not contain. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Run the typical oscillator bench, which prints the frequency, duty cycle and supply current:

    make osc

Run the tests, then `signoff run` on both configurations in `signoff/` side by side (the comparator's on one core, the whole oscillator's on the other seven; `make check JOBS=N` for another machine), then print the pending list:

    make check

The whole of `.ci/run` took 4,029 s (67 minutes) on 8 cores with an empty HOME on a clean clone of commit 50eaf6f, the circuits, layout, logic and benches of this revision: the whole oscillator's rows took 3,591 s and its four planted faults 333 s after them, while the comparator's configuration ran beside them. Both sign-off runs, of `signoff/boot_osc.toml` and `signoff/comparator.toml`, ended in SIGNOFF PASS, each caught its planted faults, and `signoff/pending` holds only the drawn macro and its three leaves, which are not built yet. This is more than twice the 30 minutes that CI is meant to keep. The restart decks (`power_on`, `power_on_en_high`, `power_on_slow` and `wake_enable` at three corners) add twelve runs of 4 to 11 minutes each, they start late in the run, and beside them the `trim` command takes about 30 minutes a corner. A run on the commit before, with the trim command's time-out still at 30 minutes, ended the trim command at every corner and failed after 2,806 s, although every other row passed. Shortening CI is open work. `.ci/run` installs the packages and runs the same steps as `make check`.

`make layout` draws the comparator in Magic into `build/gds/comparator.gds`, extracts it with `signoff extract` and merges its identical parallel fingers into `build/extracted/comparator_merged.spice`, which every whole-oscillator bench simulates. `make layout-rules` measures LU.b and the wide-metal spaces on that GDS and checks that every port is labelled, as the comparator's configuration does in sign-off. `make crossings` runs each block's shortest benches at the crossings of transistor and passive corners, outside CI, and writes `doc/crossings.rst`.

`make datasheet-runs` repeats the runs behind the datasheet's curves, the model at the three corners and the calibration bench, and `make plots` redraws the curves from them and prints the frequency error budget.

`make restart-mismatch` samples the bias tree's restart over 30 fixed-seed mismatch draws at each corner, outside CI.

Other targets: `make size` prints the comparator's sizing from the equations of Analysis and Design of Continuous-Time Comparator, sections 4 and 5, and `make stage-study` sweeps the preamplifier stage count in ngspice and redraws `doc/plots/stage_study.png`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | xschem leaf schematics and symbols: `bias_tree`, `timing_cap`, `comparator`, `phase_latch` |
| `layout/` | Magic script of the drawn comparator, the EXTBlock step and the layout plot |
| `spice/boot_osc.spice` | hand-written top level |
| `benches/` | ngspice decks and the SystemVerilog testbenches |
| `rtl/` | the calibration controller and the real-number model of the oscillator, in SystemVerilog |
| `flow/` | the OpenROAD flow script, configuration and constraints of the calibration controller |
| `bootosc/` | measurements, post scripts, the trim, model and calibration command benches, the netlist reduction and the layout rule script |
| `scripts/` | comparator sizing, stage study, the crossings run, the datasheet's plots and the error budget |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
| `tests/` | tests of the measurements and scripts; `tests/cases/` holds inputs that the project wrote |
