# Boot oscillator

A 50 MHz two-capacitor relaxation oscillator for IHP SG13G2, built from sg13_lv devices for a 1.08 to 1.32 V supply and -40 to 105 C. It is the fail-safe and boot clock of an application processor. After one production trim at 1.2 V and 27 C it holds its frequency within 3% over supply and temperature. Its comparators are continuous-time chains that use slew-rate amplification, after Analysis and Design of Continuous-Time Comparator (T. Miki, IEICE Transactions on Electronics, 2021), so their delay is a small and steady share of the 10 ns half-period.

```
  iref (20 uA in)   vref (0.70 V, 5 kohm outside)   en   trim[3:0]
        |                |                           |       |
   +----v----+           +-- 2 pF cap_cmim           |       |
   |  bias   |--ichg_a--> node_a [timing_cap a] <----+-------+--- rst_a
   |  tree   |--ichg_b--> node_b [timing_cap b] <----+-------+--- rst_b
   +---------+              |                 |                    |
       vbn            [comparator a]    [comparator b] <-- arm_a/b |
        +----------------> cmp_a            cmp_b                  |
                              |                |                   |
                         +----v----------------v----+              |
                         |       phase_latch        |--------------+
                         +------------+-------------+
                                      |
                                     clk
```

A cascoded PMOS mirror copies five times the reference current into two cap_cmim timing capacitors. While one capacitor charges, the other is held at ground by its reset switch. When the charging node passes `vref`, its comparator sets the NAND latch, which swaps the roles of the two capacitors. Each half-period is the ramp time C·(0.70 V - V0)/I plus the loop delay from the crossing to the reset switch. A 4-bit binary array of cap_cmim units trims the capacitance on both nodes.

## Results

Every figure below is on the schematic (transistors with estimated wire loads), since no block is drawn yet. The rows are the specification's, and the limits are those of `signoff/boot_osc.limits.toml`.

| row | limit | tt, 1.2 V, 27 C | ss, 1.08 V, -40 C | ff, 1.32 V, 105 C | source |
|---|---|---|---|---|---|
| frequency at code 8 | 47.5 to 52.5 MHz at tt, 40 to 62.5 MHz | 49.39 MHz | 45.01 MHz | 54.06 MHz | schematic, `osc` |
| error at the best code | at most 1% | 0.48% (code 7) | 0.86% (code 2) | 0.12% (code 13) | schematic, `trim` |
| largest trim step | at most 2% | 1.82% | 1.84% | 1.79% | schematic, `trim` |
| drift over supply and temperature | at most 3% | 1.82% | 2.06% | 1.76% | schematic, `trim` |
| comparator delay at 80 V/us, -40 to 105 C | at most 1.2 ns | 0.806 ns | 0.874 ns | 0.746 ns | schematic, `comparator` |
| duty cycle | 47 to 53% | 50.43% | 50.64% | 50.37% | schematic, `osc` |
| first edge after enable | at most 50 ns | 10.36 ns | 11.47 ns | 9.43 ns | schematic, `osc` |
| worst cycle from the tenth on | at most 1% | 0.016% | 0.013% | 0.027% | schematic, `osc` |
| comparator offset sigma, 30 samples | at most 3 mV | 2.14 mV | | | schematic, `offset` |
| supply current | at most 1.1 mA at tt | 0.981 mA | 0.943 mA | 1.014 mA | schematic, `osc` |
| model against transistors | at most 2% | not built | not built | not built | |
| period jitter (stretch) | at most 5 ps rms | 10.3 ps | 9.96 ps | 10.9 ps | estimate from .noise, `jitter` |

The figures come from `signoff sim signoff/boot_osc.toml BENCH --corner NAME`, one bench at one corner, run on the netlists of this revision; the datasheet (`doc/datasheet.rst`) names each run folder and gives the project's own rows. The period jitter misses its stretch goal, and the model, the calibration controller and the drawn comparator are not built yet. `signoff/pending` lists each of them.

The project's own rows hold the disable sequence and recovery, and check that arming a comparator takes no charge from the bias.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice and the sign-off command `signoff`, which the project needs and does not contain. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`.

Run the typical oscillator bench, which prints the frequency, duty cycle and supply current:

    make osc

Run the tests, then `signoff run` on every configuration in `signoff/`, then print the pending list:

    make check

`make check` took 19 minutes (1,117 s for the whole of `.ci/run`) on 8 cores in the CI run of this revision, whose sign-off run ended in SIGNOFF OPEN with only the pending rows failing. `.ci/run` installs the packages and runs the same steps.

Other targets: `make size` prints the comparator's sizing from the equations of Analysis and Design of Continuous-Time Comparator, sections 4 and 5, and `make stage-study` sweeps the preamplifier stage count in ngspice and redraws `doc/plots/stage_study.png`.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | xschem leaf schematics and symbols: `bias_tree`, `timing_cap`, `comparator`, `phase_latch` |
| `spice/boot_osc.spice` | hand-written top level |
| `benches/` | ngspice decks |
| `bootosc/` | measurements, post scripts and the trim command bench |
| `scripts/` | comparator sizing and stage study |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, design failures and plots |
| `tests/` | tests of the measurements and scripts; `tests/cases/` holds inputs that the project wrote |
