.. ---------------------------------------------------------------------------
.. trim_procedure.rst
.. Tester trim of the gain and offset codes
.. ---------------------------------------------------------------------------

==============================
Trim procedure of the channel
==============================

1. Principle
============

Each die is trimmed once on the tester, at 27 C and 1.8 V, with the bench
levels of the datasheet. Two codes are set by pins: the offset code O (5
bits) nulls the difference between the charge of a +1 count (Q+) and of a
-1 count (Q-), and the gain code G (6 bits) brings their mean to 200 fC.
The offset code is set first, because it moves Q+ and Q- in opposite
directions and leaves their mean nearly unchanged. The gain code then
scales both alike.

The tester sees counts only. It drives two known currents into IN, reads
COUNT by LATCH at the start and end of a counting window, and computes the
charge per count from the counts alone.

2. Conditions
=============

The table below gives the conditions of each measurement.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Quantity
     - Value
     - Note
   * - Trim currents
     - +2.4 uA and -2.4 uA
     - half of full scale, each into IN
   * - Counting window T
     - 250 us
     - 3000 counts, a resolution of 0.033%
   * - Settling before the first LATCH
     - 2 us
     - after RESET_A is released
   * - Zero-input window
     - 250 us
     - IN open, after the trim
   * - Starting codes
     - G = 29, O = 16
     - centre of both ranges
   * - Measurement passes
     - 2
     - the second starts from the codes of the first

3. Equations
============

With N+ and N- the counts over the window T at +I and -I:

.. code-block:: text

   Q+ = I T / N+                 Q- = I T / |N-|

   O' = O - round((Q+ - Q-) / dQo),           dQo = 0.15 fC per code
   G' = round((S (Q0 / Qm) - (VSL - VQL)) / s),
        S = VSL - VQL + G s,  s = (VSH - VSL) / 64,  Qm = (Q+ + Q-) / 2

where Q0 is 200 fC, and VSL, VSH and VQL are the bench levels (0.985,
1.241 and 0.30 V). Both codes are clamped to their ranges (0 to 31 and 0
to 63). The offset step dQo is the design's change of Q+ - Q- for one
offset code (2 x 324 fF x 0.23 mV). The gain law is the linear law of the
string, so a second pass from the new codes takes out what it misses at
the ends of the range.

4. Rejection
============

A die is rejected if any of the following holds after the second pass,
measured once more at the final codes:

* either code sits at an end of its range (G = 0 or 63, O = 0 or 31),
  because the trim may then be short of its target;
* Q+ or Q- differs from 200 fC by more than 0.45%, which keeps 0.05% of
  the specification's 0.5% for drift of the tester's current;
* the zero-input window gives any count.

5. Exercise on the model
========================

The ``model`` bench (``benches/model.py``) runs this procedure on the
real-number model at every corner, after setting the model from block
runs at that corner. The model is trimmed at the corner's own supply and
temperature, where the tester trims at 27 C and 1.8 V. The bench then
draws a population of 100 model dies with a fixed seed, each with the
figures that mismatch moves drawn about the corner's values, and trims
every die by the same procedure. The spreads are:

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Figure of the model
     - Sigma
     - Source
   * - Summing-node offset (amplifier offset)
     - 0.7 mV
     - the amplifier's offset budget
   * - Net steering charge a count
     - 0.3 fC
     - near the steering bench's mismatch spread
   * - Comparator offsets, each
     - 5 mV
     - the comparator's offset budget
   * - Cinj and Cint, each
     - 0.1%
     - MIM matching of the array

The bench prints ``population_sigma_pct`` (standard deviation of the
worse polarity's trimmed error), ``population_worst_pct`` and
``population_rejects``. Section 6 of the datasheet gives the figures of
the run named in the README.
