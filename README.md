# akemix

akemix is a 2.4 GHz double-balanced active receive mixer with production trim, built as a hard
macro for the low-IF Bluetooth LE receiver of a wireless microcontroller on IHP SG13G2. It uses
sg13_lv devices from one 1.2 V supply (1.14 to 1.26 V, -40 to 85 C). Its transconductor is
linearised by feedforward error cancellation: a pseudo-differential error pair senses the
gate-source error of the degenerated input pair through sense fingers and sense cascodes, and adds
a current that cancels it. A 5-bit trim word sets the error pair's current, and through a code
bleed that carries only part of it, the quad's current. The chain's IM3 then has a minimum against
the code between the quad's modulation depth and the on switches' V_DS at the IF minimum, and the
trim finds it at each part's process.

```
 rf_p/rf_n --> gm_ff --out_p/out_n--> quad --ifx_p/ifx_n--> if_buf --> if_p/if_n (1 pF || 10 kohm)
 (100 ohm,     M1-M2, sense fingers,     ^ lo_q_p/lo_q_n      RL, C_IF, source followers
  rf_cm)       M3s-M4s, M5-M6, bleeds    |
               ^ ib_gm ib_err        lo_buf <-- lo_p/lo_n (300 mV pk diff, 25 ohm a side, lo_cm)
               ^ ibp_bleed ibp_trim      ^ ib_lo             ^ ib_if
               +------------------- bias <-- en, trim[4:0]
```

## Results

Every figure below comes from `signoff run signoff/akemix.toml` on the circuits of this revision,
with gm_ff and quad drawn and simulated as extracted (capacitance only) and the other blocks as
schematics, at the corners tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C, wcs passives) and ff_hot
(1.26 V, 85 C, bcs passives). The supply current row is taken at 1.2 V and 27 C with each corner's
process. The schematic figures come from `make sweep` (runs/code_sweep.txt), `make mixer` and
`signoff sim` of the row benches with `--schematic`. The stability rows are the project's own,
and the reference loop gain is the same on both because the reference is not drawn. Rows not met
stand in `signoff/pending`.

The trim code of the two-tone rows comes from a search of the whole chain over codes 0, 4, ..., 28
and 31, which passes over codes whose two-tone gain lies more than 3 dB below the best, not from the
model and its trim procedure, which are not built. The noise figure is an estimate from `.noise` with
the quad frozen (lo_p - lo_n held at +300 mV), split at the quad: devices ahead of it are taken at the
lo's sidebands and folded by pi^2/8, devices after it at 2 MHz over a conversion-gain estimate, which
reads 0.7 to 1.0 dB above the transient gain (runs/noise_attempts.txt). It leaves out the switches'
own noise during the transitions and the lo buffer's noise.

| figure | limit | extracted core: tt / ss_cold / ff_hot | schematic: tt / ss_cold / ff_hot | bench |
|---|---|---|---|---|
| conversion gain from enable, code 16 (tt only) | at least 8 dB | 7.20, missed | 8.78 | mixer |
| conversion gain at the trimmed code | at least 8 dB | 7.23 / 7.41 / 6.88, missed | 8.80 / 8.94 / 8.36 | twotone |
| trimmed code (whole-chain search) | | 16 / 24 / 8 | 16 / 24 / 8 | twotone |
| IM3 at the trimmed code, two 40 mV tones | at most -45 dBc | -47.55 / -46.50 / -47.53 | -46.77 / -45.88 / -46.73 | twotone |
| IM3 - 2G at the trimmed code (design figure) | | -61.46 / -60.72 / -60.82 | -63.82 / -63.17 / -62.96 | twotone |
| IM3 at typical (stretch) | at most -55 dBc | -47.55, missed | -46.77 | twotone |
| IM3 improvement over code 16 (stretch) | at least 10 dB | 0 (the search picks code 16), missed | 0 | twotone |
| input-referred noise at 2 MHz, quad frozen (estimate) | at most 10 nV/rtHz | 8.71 / 7.91 / 9.12 | 8.37 / 7.53 / 8.84 | noise |
| supply current at 1.2 V, 27 C (tt / ss / ff process) | at most 5.4 mA | 4.98 / 4.09 / 6.20, missed at ff | 4.98 / 4.10 / 6.20 | supply |
| enable settling | at most 500 ns | 168 / 475 / 157 | 167 / 481 / 156 | startup |
| settling after supply ramps of 1 us, 20 us, 1 ms | at most 500 ns | 28 / 33 / 10 | 26 / 32 / 10 | startup |
| step overshoot of the bleed, trim and reference loops (project's limit) | at most 20 % | 0.27 / 7.88 / 0.12, 1.61 / 3.59 / 0.79, 1.65 / 5.83 / 1.15 | 0.29 / 3.64 / 0.13, 1.61 / 3.50 / 0.80, 1.65 / 5.76 / 1.15 | stability |
| reference loop gain (project's limit) | at most 0.7 | 0.515 / 0.514 / 0.521 | 0.515 / 0.514 / 0.521 | stability |
| trim code on the model, model against transistor gain, trim logic, slack, routing | | not built | | |

The drawn cells pass their own configurations: quad (rf_share, at least -0.3 dB) and gm_ff (gm_rf,
at least 4.3 mS at 2.45 GHz), each with the kit's DRC, LVS and the extracted netlist, and LU.b and the
wide-metal spacing measured by tools/rules.py. The conversion gain is missed because the extracted
core loses about 1.5 dB to the wiring of the out nodes and of the correction path and to the
coupling capacitors' own plates (runs/extracted_gain_attempts.txt).

![gm_ff](layout/gm_ff.png)

## Set-up and use

The project needs the sign-off command `signoff`, which judges every figure below, ngspice with
the IHP SG13G2 models under `$PDK_ROOT`, KLayout with its Python module, Python 3 with numpy and
pytest, and GNU make. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list `signoff/pending`, which
`make test` prints at the end.

On a fresh machine the first command runs the whole mixer once at tt and trim code 16, from enable,
on the schematic of every block, and prints its gain and two-tone IM3 in about two minutes. It
exits 0 when the gain meets the function row (8.78 dB against 8). The drawn core, simulated as
extracted, misses that row (7.20 dB), which `make test` reports. The second command installs what
the tests use and runs the test command:

    make mixer
    bash .ci/run

The test command runs the tests of the project's own measurements, builds the drawn core from its
scripts, measures LU.b and the wide-metal spacing on it, then runs `signoff run` on each
configuration in `signoff/` and prints the pending list:

    make test

Longer runs are make targets that write a record under `runs/`, each from `signoff sim` on the
schematic, and each recorded on this revision. In the headroom table the tail column is the
pair's source node, which sits on its degeneration resistors.

| target | record | what it runs |
|---|---|---|
| `make sweep` | runs/code_sweep.txt | whole-chain IM3, gain, quad current and out level against codes 0, 4, ..., 28, 31 at tt, ss_cold and ff_hot |
| `make headroom` | runs/headroom.txt | stack headroom at the lo crossings, the input's peaks and the IF minimum, codes 4, 16 and 27, three corners |
| `make crossings` | runs/crossings.txt | each block's bench at the crossings of the supply, temperature, process and passive ranges |
| `make mismatch` | runs/mismatch_tt.txt | the whole-chain code search, gain, IM3, quad current and out level on 10 fixed-seed mismatch samples at tt |
| `make stability` | runs/stability.txt | step and AC response of the bleed and trim references and the reference loop, three corners |
| `make blocks` | (printed) | the block benches at one corner (CORNER=tt) |
| `make layout-pictures` | layout/*.png | the pictures of the drawn cells |

On the 10 mismatch samples the search picks codes 8 to 24, with gain from 8.52 to 9.18 dB and IM3
from -47.32 to -45.84 dBc on the schematic. At the crossings every block works. The bias block's
pre had ended 1.4 us after enable at ff, 1.26 V, 85 C and wcs passives, which the core sense now
brings to 284 ns. The stability record notes that the trim reference is out of regulation from
code 20 at ss_cold and at code 27 at tt, which doc/failures.rst keeps open.

## Layout of the repository

| path | contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top cell akemix.sp |
| layout/ | KLayout scripts of the drawn core (gm_ff, quad), their shared drawing helpers and pictures |
| bench/ | ngspice decks of the specification's rows, the two-tone command bench, block benches and record configurations in bench/block/ |
| tools/ | IM3 measurement (im3.py), noise shares and estimate (noise_shares.py), headroom table (headroom.py), LU.b and wide-metal spacing (rules.py) |
| tests/ | pytest tests of the measurements, their cases in tests/cases/ with the scripts that write them, planted faults in tests/faults/ |
| signoff/ | sign-off configurations (the mixer, and the drawn quad and gm_ff), the locked limits and the pending list |
| runs/ | recorded runs |
| doc/ | design review table and design failures |
