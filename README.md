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

Figures from the schematic (no block is drawn yet), from `signoff sim signoff/akemix.toml BENCH
--corner CORNER` and `signoff run signoff/akemix.toml`. The trim code of the two-tone test comes
from a block run of the transconductor at the same corner, not from the model, which is not built.

| figure | limit | value | corner | level | run |
|---|---|---|---|---|---|
RESULTS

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
