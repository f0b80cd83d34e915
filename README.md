# akemix

akemix is a 2.4 GHz double-balanced active receive mixer with production trim, built as a hard
macro for the low-IF Bluetooth LE receiver of a wireless microcontroller on IHP SG13G2. It uses
sg13_lv devices from one 1.2 V supply (1.14 to 1.26 V, -40 to 85 C). Its transconductor is
linearised by feedforward error cancellation: a pseudo-differential error pair senses the
gate-source error of the degenerated input pair through sense fingers and sense cascodes, and adds
a current that cancels it. A 5-bit trim word sets the error pair's current and, through a
common-mode loop on the IF loads whose replica carries a second output of the trim DAC, the quad's
current (48 + 12 uA a code a side). The chain's IM3 then has a minimum against the code between
the quad's modulation depth and the on switches' V_DS at the IF minimum, and the trim finds it at
each part's process.

```
 rf_p/rf_n --> gm_ff --out_p/out_n--> quad --ifx_p/ifx_n--> if_buf --> if_p/if_n (1 pF || 10 kohm)
 (100 ohm,     M1-M2, sense fingers,     ^ lo_q_p/lo_q_n      RL, C_IF, followers in isolboxes,
  rf_cm)       M3s-M4s, M5-M6, bleeds    |                    common-mode loop and replica
               ^ ib_gm ib_err        lo_buf <-- lo_p/lo_n     ^ ib_if ibp_cm
               ^ ibp_bleed <---------- ^ ib_lo ---------------+ (the loop sinks from ibp_bleed)
               +------------------- bias <-- en, trim[4:0]     (pre to gm_ff and if_buf)
```

## Results

The extracted-core figures below come from `signoff run signoff/akemix.toml` in the run of
`.ci/run` on a clean clone of commit d48524b, with gm_ff and quad drawn and simulated as extracted
(capacitance only) and the other blocks as schematics, at the corners tt (1.2 V, 27 C), ss_cold
(1.14 V, -40 C, wcs passives) and ff_hot (1.26 V, 85 C, bcs passives). The supply current row is
taken at 1.2 V and 27 C with each corner's process and passives, at code 27. The schematic figures
come from `signoff sim` of the same benches with `--schematic` on the circuits of commit a1a41a8
(the same circuits but for the common-mode loop's start-up boost and sense pole, which move neither
the supply nor the noise), as recorded in runs/supply_current_attempts.txt, runs/noise_shares.txt
and runs/code_sweep.txt. The trim code is picked by the trim procedure on the model, whose
parameters come from decks that hold the whole chain of the same corner or sample. Every binding
row is met, and the pending list holds only the specification's later items.

The noise figure is an estimate from `.noise` with the quad frozen (lo_p - lo_n held at +300 mV),
split at the quad: devices ahead of it are taken at the lo's sidebands and folded by pi^2/8,
devices after it at 2 MHz over a conversion-gain estimate. It leaves out the switches' own noise
during the transitions and the lo buffer's noise.

| row | figure | limit | extracted core: tt / ss_cold / ff_hot | schematic: tt / ss_cold / ff_hot | level | bench |
|---|---|---|---|---|---|---|
| function_tt | conversion gain from enable, code 16 (tt only) | at least 8 dB | 8.55 | 9.59 (make mixer, before the supply work) | transistors | mixer |
| conv_gain | conversion gain at the trimmed code, 10 mV tone | at least 8 dB | 8.51 / 8.09 / 8.72 | see runs/code_sweep.txt | transistors | twotone |
| trim_code | code of the trim procedure | 4 to 27 | 15 / 16 / 15 | see runs/code_sweep.txt | model | trim |
| trim_code_mismatch | code of the trim procedure, 10 samples at tt | 4 to 27 | 14 to 23 | | model | trim |
| im3_trimmed | IM3 at the trimmed code, two 40 mV tones | at most -45 dBc | -48.38 / -46.03 / -45.34 | see runs/code_sweep.txt | transistors | twotone |
| | IM3 - 2G at the trimmed code (design figure) | | -64.89 / -61.62 / -62.30 | | transistors | twotone |
| im3_trimmed_typ | IM3 at typical (stretch) | at most -55 dBc | -48.38, missed | | transistors | twotone |
| trim_improvement | IM3 at code 16 less IM3 at the trimmed code (stretch) | at least 10 dB | -0.03, missed | | transistors | twotone |
| model_gain | model gain less transistor gain at the same code (tt only) | at most 1 dB | 0.05 | | model and transistors | twotone |
| noise | input-referred noise at 2 MHz, quad frozen (estimate) | at most 10 nV/rtHz | 8.84 / 7.93 / 9.37 | 8.63 / 7.72 / 9.18 | transistors | noise |
| supply_current | supply current at 1.2 V, 27 C, code 27 (tt / ss / ff process) | at most 5.4 mA | 4.70 / 4.37 / 5.12 | 4.71 / 4.39 / 5.14 | transistors | supply |
| enable_settling | every bias current, the quad current and the loop's sink within 5 % after enable, code 16, lo held at +300 mV | at most 500 ns | 334 / 471 / 228 | | transistors | startup |
| supply_startup | the same after supply ramps of 1 us, 20 us, 1 ms | at most 500 ns | 105 / 260 / 36 | | transistors | startup |
| logic_bench | failed checks of trim_search around the model | 0 | 0 | | logic | logic |
| logic_reset | unknown outputs after reset in Icarus | 0 | 0 | | logic | logic |
| flow_setup_slack | setup slack, slow and fast libraries, 5 % derate | at least 0 ns | 12.82 | | routed logic | flow |
| flow_hold_slack | hold slack, slow and fast libraries, 5 % derate | at least 0 ns | 0.11 | | routed logic | flow |
| flow_route | routing and DRC violations | 0 | 0 | | routed logic | flow |
| (project) | step overshoot of the bleed reference, the common-mode loop and the reference loop | at most 20 % | 5.41 / 10.78 / 2.16, 0 / 0 / 0, 0 / 0.10 / 0 | | transistors | stability |
| (project) | common-mode loop's offset at codes 4 to 27 | at most 25 mV | 5.99 / 4.91 / 8.63 | | transistors | stability |
| (project) | lowest replica output over codes 0 to 31 | at least 0.3 V | 0.504 / 0.572 / 0.437 | | transistors | stability |
| (project) | reference loop gain | at most 0.7 | 0.473 / 0.424 / 0.515 | | transistors | stability |

The design targets of this revision are met in part. The quad current at code 16 is 242 / 198 /
288 uA a side (-18 % to +19 % of tt, read from the loads' drop over their nominal 1.65 kohm with
the lo frozen, in the stability bench of the same run), and the trim's codes lie within 14 to 23
over the corners and samples. The gain at the trimmed code is 8.09 dB at ss_cold against a target of 8.4,
the drawn core lies 0.92 dB below the schematic at tt against a target of 0.6
(runs/extracted_gain_attempts.txt, four layout attempts), and IM3 at the trimmed code keeps only
0.34 dB of margin at ff_hot against the target of -46.5 dBc. doc/failures.rst keeps these open.

The drawn cells pass their own configurations: quad (rf_share, at least -0.3 dB) and gm_ff (gm_rf,
at least 4.3 mS at 2.45 GHz), each with the kit's DRC, LVS and the extracted netlist, and LU.b and
the wide-metal spacing measured by tools/rules.py. gm_ff is a common-centroid stack of four core
rows. doc/datasheet.rst describes the pins, the operation, the trim procedure and the model, with
the main curves.

![gm_ff](layout/gm_ff.png)

## Set-up and use

The project needs the sign-off command `signoff`, which judges every figure below, ngspice with
the IHP SG13G2 models under `$PDK_ROOT`, KLayout with its Python module, Icarus Verilog 13 for the
model and the logic's testbenches, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` for the
logic's flow, Python 3 with numpy and pytest, and GNU make. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, which
`make test` prints at the end.

On a fresh machine the first command runs the whole mixer once at tt and trim code 16, from enable,
on the schematic of every block, and prints its gain and two-tone IM3 in about two minutes. It
exits 0 when the gain meets the function row (9.59 dB and -47.13 dBc against 8 dB, in a run of
this revision's circuits before the supply work; `make test` judges the drawn core as extracted).
The second command installs what the tests use and runs the test command:

    make mixer
    bash .ci/run

The test command runs the tests of the project's own measurements, builds the drawn core from its
scripts, measures LU.b and the wide-metal spacing on it, then runs `signoff run` on each
configuration in `signoff/` and prints the pending list:

    make test

Longer runs are make targets that write a record under `runs/`, each from `signoff sim`. In the
headroom table the tail column is the pair's source node, which sits on its degeneration
resistors.

| target | record | what it runs |
|---|---|---|
| `make sweep` | runs/code_sweep.txt | whole-chain IM3, gain, quad current and out level against codes 0, 4, ..., 28, 31 at tt, ss_cold and ff_hot, beside the code of the trim procedure on the model, schematic |
| `make model-records` | runs/model_records.txt | the model from whole-chain decks on the extracted core at each corner: IM3 against code and against the tones' level, gain against the IF frequency |
| `make im3-extracted` | runs/im3_extracted_tt.txt | the longer two-tone run on the extracted core at tt at the model's code: 200 ns of settling, a 400 ns window, 5 ps steps |
| `make noise-shares` | runs/noise_shares.txt | the noise estimate with each device's share at three corners, schematic |
| `make headroom` | runs/headroom.txt | stack headroom at the lo crossings, the input's peaks and the IF minimum, codes 4, 16 and 27, three corners |
| `make crossings` | runs/crossings.txt | each block's bench at the crossings of the supply, temperature, process and passive ranges |
| `make mismatch` | runs/mismatch_tt.txt | the whole-chain code search on 10 fixed-seed mismatch samples at tt, the gain, IM3 and quad current at the model's code, extracted core |
| `make stability` | runs/stability.txt | step and AC response of the bleed reference, the common-mode loop and the reference loop, and the loop and the DAC's replica output over codes 0 to 31, three corners |
| `make blocks` | (printed) | the block benches at one corner (CORNER=tt) |
| `make layout-pictures` | layout/*.png | the pictures of the drawn cells |
| `python3 tools/plot_datasheet.py` | doc/*.png | the datasheet's plots from runs/model_records.txt, runs/code_sweep.txt and runs/noise_shares.txt (needs matplotlib) |

Recorded on this revision: `make sweep`, `make model-records`, `make noise-shares`,
`make headroom`, `make stability`, `make mismatch` and `make im3-extracted`. On the schematic the
whole chain's own search picks codes 16, 24 and 12 at tt, ss_cold and ff_hot, where the model picks 20, 24 and 11.
The headroom table's least V_DS of an on switch is 31 mV at ff_hot at code 27,
above the code range that the trim uses there. The stability record notes that the trim reference
is out of regulation from code 20 at ss_cold and from code 24 at tt, which doc/failures.rst keeps
open. The longer two-tone run on the extracted core at tt gives -47.37 dBc at code 20
(-47.38 dBc in the sign-off run's shorter window). On the 10 mismatch samples at tt the whole
chain's own search picks codes 12 to 24 and the model's 11 to 22, with IM3 from -47.21 to -45.58
dBc on the schematic. The model's codes on these schematic samples and on the sign-off's extracted
samples differ, because the netlists differ and ngspice draws each netlist's mismatch in its own
order.

From before the DAC change, not run again: `make crossings` (runs/crossings.txt, every block works
at the crossings).

## Layout of the repository

| path | contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top cell akemix.sp |
| model/ | the real-number SystemVerilog model of the macro |
| rtl/ | the trim engine trim_search of the test logic |
| flow/ | the stock OpenROAD flow script for trim_search, its configuration and constraints |
| layout/ | KLayout scripts of the drawn core (gm_ff, quad), their shared drawing helpers and pictures |
| bench/ | ngspice decks of the specification's rows, the two-tone and trim command benches, the model's whole-chain decks (bench/model/) and parameter script, the trim procedure and the tester on the model (trim.sv, sv/), the logic's testbenches (logic/), block benches and record configurations in bench/block/ |
| tools/ | IM3 and phasor measurement (im3.py), noise shares and estimate (noise_shares.py), headroom table (headroom.py), LU.b and wide-metal spacing (rules.py), the datasheet's plots (plot_datasheet.py) |
| tests/ | pytest tests of the measurements, their cases in tests/cases/ with the scripts that write them, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the mixer, and the drawn quad and gm_ff), the locked limits and the pending list |
| runs/ | recorded runs |
| doc/ | datasheet with its plots, design review table and design failures |
