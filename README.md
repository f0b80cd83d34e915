# akemix

akemix is a 2.4 GHz double-balanced active receive mixer with production trim, built as a hard
macro for the low-IF Bluetooth LE receiver of a wireless microcontroller on IHP SG13G2. It uses
sg13_lv devices from one 1.2 V supply (1.14 to 1.26 V, -40 to 85 C). Its transconductor is
linearised by feedforward error cancellation: a pseudo-differential error pair senses the
gate-source error of the degenerated input pair through sense fingers and sense cascodes, and adds
a current that cancels it. A 5-bit trim word sets the error pair's current.

```
 rf_p/rf_n --> gm_ff --out_p/out_n--> quad --ifx_p/ifx_n--> if_buf --> if_p/if_n (1 pF || 10 kohm)
 (100 ohm,     M1-M2, sense fingers,     ^ lo_q_p/lo_q_n      RL, C_IF, source followers
  rf_cm)       M3s-M4s, M5-M6, bleed     |
               ^ ib_gm ib_err        lo_buf <-- lo_p/lo_n (300 mV pk diff, 25 ohm a side, lo_cm)
               ^ ibp_bleed ibp_trim      ^ ib_lo             ^ ib_if
               +------------------- bias <-- en, trim[4:0]
```

## Results

Every figure below comes from one `signoff run signoff/akemix.toml` on the circuits of this
revision, at the corners tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C, wcs passives) and ff_hot
(1.26 V, 85 C, bcs passives), on the schematic: no block is drawn yet. The supply current row is
taken at 1.2 V and 27 C with each corner's process. The trim code of the two-tone test comes from a
block run of the transconductor at the same corner (IM3 of the quad's RF current at nine codes), not
from the model and its trim procedure, which are not built. Rows not met stand in
`signoff/pending`.

The noise figure is an estimate from `.noise` with the quad frozen (lo_p - lo_n held at +300 mV),
because ngspice has no periodic noise analysis. The bench prints the frozen gain beside it (14.6 dB
at tt) and lists each device's share. It leaves out the switches' own noise, the term of Lecture
23: Noise in Mixers (contd.), section "Switch Thermal noise", which is not simulated.

| figure | limit | value (worst) | corner of the worst | level | bench |
|---|---|---|---|---|---|
| conversion gain, whole circuit from enable, code 16 | at least 8 dB | 8.43 dB | tt | schematic | mixer |
| conversion gain | at least 8 dB | 8.11 dB (8.43 tt, 8.98 ss_cold) | ff_hot | schematic; the core is not drawn | mixer |
| IM3 after trim, two 40 mV tones | at most -45 dBc | -45.25 dBc (-46.91 tt, -45.71 ff_hot) | ss_cold | schematic, code from the block run | twotone |
| IM3 after trim at typical (stretch) | at most -55 dBc | -46.91 dBc, missed | tt | schematic | twotone |
| IM3 improvement over code 16 (stretch) | at least 10 dB | 1.16 dB, missed | tt | schematic | twotone |
| trim code | 4 to 27 | not measured (no model); the block run picks 0 at every corner | | schematic block run | twotone |
| input-referred noise at 2 MHz, quad frozen (estimate) | at most 10 nV/rtHz | 39.8 nV/rtHz (34.3 tt, 29.4 ss_cold), missed | ff_hot | schematic | noise |
| supply current at 1.2 V, 27 C | at most 5.4 mA | 3.85 mA (3.06 tt) | ff process | schematic | supply |
| enable settling | at most 500 ns | 254 ns (139 tt) | ss_cold | schematic | startup |
| settling after supply ramps of 1 us, 20 us, 1 ms | at most 500 ns | 11.4 ns | tt | schematic | startup |
| model against transistor gain | at most 1 dB | not measured, no model | | | |
| trim logic bench, reset test, slack, routing | | not built | | | |

## Set-up and use

The project needs the sign-off command `signoff`, ngspice with the IHP SG13G2 models under
`$PDK_ROOT`, Python 3 with numpy, pytest and GNU make. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list
`signoff/pending`.

On a fresh machine two commands do all the set-up and the work. The first runs the whole mixer at
tt and prints its gain and IM3, the second passes the tests:

    make mixer
    bash .ci/run

`.ci/run` installs what the tests import (make from Debian, pytest and numpy from PyPI) and runs
the test command, which runs pytest, then `signoff run` on each configuration in `signoff/`, then
prints the pending list:

    make test

`make rf-null` repeats the block run of IM3 against the trim code at tt and writes
`runs/rf_null_tt.txt`.

## Layout of the repository

| path | contents |
|---|---|
| circuit/ | one SPICE subcircuit a block, and the top cell akemix.sp |
| bench/ | ngspice decks of the specification's rows, the two-tone command bench, block benches in bench/block/ |
| tools/ | IM3 measurement (im3.py) and the noise share list (noise_shares.py) |
| tests/ | pytest tests of the measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| runs/ | recorded runs |
| doc/ | design review table and design failures |
