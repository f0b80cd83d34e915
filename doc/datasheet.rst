akemix datasheet
================

akemix is a 2.4 GHz double-balanced active receive mixer with production trim, a hard macro for
the low-IF Bluetooth LE receiver of a wireless microcontroller on IHP SG13G2. It runs from one
1.2 V supply (1.14 to 1.26 V) with sg13_lv devices, from -40 to 85 C. A degenerated input pair
with sense fingers drives the quad, and a pseudo-differential error pair, fed from the sense nodes
through MIM capacitors, adds the current that cancels the pair's gate-source error (feedforward
error cancellation). PMOS bleeds take most of the pair's current off the quad, and a common-mode
loop in the IF buffer sets them so that the loads' drop equals that of a replica of six loads
carrying a DAC current. The quad current is therefore 48 + 12 uA a code a side at typical,
following the reference over the corners. A 5-bit trim word sets that DAC and, in a narrower span,
the error pair's current. The chain's IM3 has a minimum against the code between the quad's
modulation depth and the on switches' V_DS at the IF minimum, and the trim places it at each
part's process, near code 15 at every corner.

.. code-block:: text

    rf_p/rf_n --> gm_ff --out_p/out_n--> quad --ifx_p/ifx_n--> if_buf --> if_p/if_n
                    ^                      ^                     ^
                    |                    lo_buf <-- lo_p/lo_n    |
                    +---------------- bias <-- en, trim[4:0] ---+

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - rf_p, rf_n
     - input
     - RF input, differential from a 100 ohm source, DC-coupled at rf_cm
   * - rf_cm
     - output
     - common-mode level of the RF input, from a replica of the input pair, for the source's
       centre tap
   * - lo_p, lo_n
     - input
     - LO, 300 mV peak differential through 25 ohm a side, centred on lo_cm
   * - lo_cm
     - output
     - common-mode level of the LO input
   * - if_p, if_n
     - output
     - differential IF output from source followers, for 1 pF in parallel with 10 kohm
   * - en
     - input
     - enable, active high, CMOS levels
   * - trim0 to trim4
     - input
     - trim code, trim0 the least significant bit, CMOS levels

Operation
---------

With en low every bias current is off. When en rises, the self-biased beta-multiplier reference
starts through its start-up branch, and the start-up pulse pre holds the error-pair gates at their
bias for 200 to 330 ns while the sense nodes settle. During pre the common-mode loop runs about
2.5 times faster, so the quad current settles with the bias. Every bias current, the quad current
and the loop's own sink are within 5 % of their final values within 500 ns of the enable edge at
every corner, at the code that the trim picks there. At slow process and -40 C the quad current
settles later at low codes, and takes longer than 500 ns at code 4. At code 16 the same currents
are within 5 % within 500 ns of the end of a supply ramp with en held high. The trim code is meant
to be set before use.

The common-mode loop senses the loads through a 10 MHz pole and crosses near 2 MHz, so that it does
not move the quad current at a two-tone test's 10 MHz spacing. It holds the loads' common mode
within 15 mV of the replica at every code from 0 to 31.

Trim procedure
--------------

The trim is set once in production at the part's own process. The gain and IM3 figures hold with the
code found at the temperature and supply of use. A code found at 27 C and 1.2 V and kept fails the
IM3 limit on a fast part at 85 C and 1.26 V, and the gain limit on a slow part at -40 C and 1.14 V.
The tester applies two tones of 40 mV peak differential each at 2.450 and 2.460 GHz with the LO at
2.430 GHz, and takes one IM3 reading at each code from 0 to 31: the worse of the products at 10 and
40 MHz against the neighbouring tone at 20 or 30 MHz. Codes whose two-tone gain lies more than 3 dB
below the best are passed over, because where the quad starves or its switches lose V_DS the tones
collapse and IM3 in dBc falls again. The code of the lowest reading among the rest is written to the
trim pins. The design centres the minimum on code 16 at typical process, where the whole chain's own
minimum lies on the schematic. The model's lies at code 20, 0.3 dB away on the whole chain.

In the test logic the search is made by ``trim_search`` (rtl/trim_search.sv), which steps the code
from the tester's readings and holds the code of the lowest one.

.. list-table::
   :header-rows: 1
   :widths: 18 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - test clock, 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, released in step with clk; code then reads 16
   * - start
     - input
     - one-cycle pulse that starts a search from code 0; ignored during a search
   * - request
     - output
     - high while the search waits for readings
   * - reading[15:0]
     - input
     - signed IM3 reading of the code on the pins, lower is better (for example IM3 in dBc
       times 64)
   * - reading_valid
     - input
     - one-cycle strobe of a reading; the code steps on the next edge
   * - code[4:0]
     - output
     - trim code, to trim0 to trim4
   * - done
     - output
     - high once a search ends, with code holding the lowest reading's code (the lower code on a
       tie)

The logic is routed by the kit's stock OpenROAD flow on a 128 um square die with 227 cells and no
violations, with 12.8 ns of setup slack at the slow library and 0.11 ns of hold slack at the fast
library, each with a 5 % derate.

Model
-----

The real-number SystemVerilog model (model/akemix.sv) works on the complex envelope about the LO
frequency, so a tone at f_LO + f appears at the IF output at f. Its equations are

.. code-block:: text

    i = g1 x + g3 |x|^2 x          transconductor, with its own third-order term
    u = i + c3 |i|^2 i             quad chain's third-order term
    y = k u / (1 + j f / f_IF)     conversion to the IF and the IF pole

with g1, g3, c3 and k complex, so that the transconductor's term and the quad chain's term add with
their phases. The parameters are taken at codes 0, 12, 16, 20, 24, 28 and 31 (bench/model_parameters.py)
and interpolated between them. Every deck holds the whole top cell, so that a mismatch sample's
decks draw the whole chain's realisation, and reaches its inner nets with plain sources: gm_ff with
its out nodes and the loads held at the out level and the loop's integrator held, which gives its
Norton current, out admittance and third-order term (the last at code 16), and the quad chain with
the RF at rest and gm_ff's measured RF currents injected at the out nodes, which gives c3 and k
with the loop running. The model also carries the supply current of each code and the
input-referred noise from the noise bench at each of those codes. It adds that noise at the input
when its NOISE_SEED is not zero.

Results
-------

Figures are given at tt / ss_cold / ff_hot. The extracted column simulates gm_ff and quad as
extracted from their layouts and the other blocks as schematics, and comes from
``signoff run signoff/akemix.toml`` in the run of ``.ci/run`` on a clean clone of commit d48524b.
The schematic column comes from ``signoff sim`` with ``--schematic`` on the circuits of commit
a1a41a8, whose common-mode loop differs only in its start-up boost and sense pole
(runs/supply_current_attempts.txt), except the gain from enable (``make mixer`` before the supply
work). The trim code rows are on the model, whose parameters come from whole-chain decks of the
same level. The supply current is taken at 1.2 V and 27 C with each corner's process, at code 27.

.. list-table::
   :header-rows: 1
   :widths: 34 12 22 20 10

   * - Figure
     - Limit
     - Extracted core
     - Schematic
     - Bench
   * - Conversion gain at the trimmed code, 2.45 GHz to 20 MHz, 10 mV tone
     - at least 8 dB
     - 8.51 / 8.09 / 8.72
     - not run at these codes
     - twotone
   * - Conversion gain from enable at code 16 (tt)
     - at least 8 dB
     - 8.55
     - 9.59
     - mixer
   * - IM3 at the trimmed code, two 40 mV tones at 2.450 and 2.460 GHz
     - at most -45 dBc
     - -48.38 / -46.03 / -45.34
     - not run at these codes
     - twotone
   * - Trim code on the model
     - 4 to 27
     - 15 / 16 / 15
     - not run
     - trim
   * - Trim code on the model, 10 mismatch samples at tt
     - 4 to 27
     - 14 to 23
     - not run
     - trim
   * - Model gain against the transistors' at the same code (tt)
     - within 1 dB
     - 0.05
     - not run
     - twotone
   * - Input-referred noise at 2 MHz, quad frozen (estimate)
     - at most 10 nV/rtHz
     - 8.84 / 7.93 / 9.37
     - 8.63 / 7.72 / 9.18
     - noise
   * - Supply current at 1.2 V and 27 C, code 27
     - at most 5.4 mA
     - 4.70 / 4.37 / 5.12
     - 4.71 / 4.39 / 5.14
     - supply
   * - Settling after enable at code 16 with the LO held, every bias current within 5 %
     - at most 500 ns
     - 334 / 471 / 228
     - not run on this revision
     - startup
   * - Settling after supply ramps of 1 us, 20 us and 1 ms
     - at most 500 ns
     - 105 / 260 / 36
     - not run on this revision
     - startup
   * - IM3 at typical (stretch)
     - at most -55 dBc
     - -48.38 (missed)
     - not run
     - twotone
   * - IM3 improvement over code 16 at typical (stretch)
     - at least 10 dB
     - -0.03 (missed)
     - not run
     - twotone
   * - trim_search failed checks, unknown outputs after reset
     - 0, 0
     - 0, 0
     - not run
     - logic
   * - trim_search setup and hold slack, slow and fast libraries, 5 % derate
     - at least 0 ns
     - 12.82, 0.11
     - not run
     - flow
   * - trim_search routing violations
     - 0
     - 0
     - not run
     - flow

The longer two-tone run on the extracted core at tt (200 ns of settling, a 400 ns window at 5 ps
steps) gives -48.20 dBc at code 15 (runs/im3_extracted_tt.txt).

Curves
------

.. figure:: im3_code.png

   IM3 against code at the three corners: lines from the model on the extracted core's whole-chain
   decks (runs/model_records.txt), crosses from whole-chain runs on the schematic
   (runs/code_sweep.txt). Dots mark the code that the trim procedure picks.

.. figure:: gain_if.png

   Conversion gain against the IF frequency at the trimmed code, from the model
   (runs/model_records.txt).

.. figure:: noise_shares.png

   The largest input-referred noise shares at tt on the schematic (runs/noise_shares.txt), before
   the sidebands of the devices ahead of the quad are folded by pi^2/8. Pairs share a bar.

.. figure:: ../layout/gm_ff.png

   The drawn transconductor, gm_ff.

.. figure:: ../layout/quad.png

   The drawn quad.

What was simulated
------------------

Every figure is from ngspice with the kit's models at the corners tt (1.2 V, 27 C), ss_cold
(1.14 V, -40 C, wcs passives) and ff_hot (1.26 V, 85 C, bcs passives), with junction areas from
the devices' finger counts and the top cell's estimated wire loads. gm_ff and quad are drawn, and
their extracted netlists (capacitance only) stand in every run of the sign-off, while bias, lo_buf
and if_buf stay schematics. The schematic figures come from the same benches with every block as a
schematic. Transient runs hold no device noise.

The two-tone runs start with the LO at 30 degrees, where the out nodes' operating point lies near
their level averaged over the LO cycle, and take a 100 ns window after 100 ns of settling. A
longer run on the extracted core at tt (200 ns of settling, a 400 ns window, 5 ps steps) is
recorded in runs/im3_extracted_tt.txt.

The noise figure is an estimate from ``.noise`` with the quad frozen (lo_p - lo_n held at
+300 mV), split at the quad: the devices ahead of it are taken at the LO's sidebands and folded by
pi^2/8, the devices after it at 2 MHz over a conversion-gain estimate. It leaves out the switches'
own noise during the transitions and the LO buffer's noise.

The trim code comes from the trim procedure on the model, whose parameters come from decks of the
whole chain at the same corner or mismatch sample, so each sample's decks hold one realisation.
The decks give the common-mode loop 10 ns before their window, which moved the model's null by up
to 1.9 codes on one schematic sample against 100 ns (runs/trim_code_attempts.txt). Records too
long for the sign-off use the model: IM3 against code and against level, and the gain against the
IF frequency, at each corner (runs/model_records.txt).

Not simulated: the LO buffer's and the switches' transition noise, inductance of the wiring, and
the extracted bias, lo_buf and if_buf.
