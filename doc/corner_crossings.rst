Corner crossings
================

The five corners of the specification pair slow process with cold and fast process with hot. The
shortest bench of each block was also run once, without mismatch, at four crossings that those
corners leave out. They are defined in ``benches/crossings.toml`` and run by ``make crossings``
(``signoff sim benches/crossings.toml cell write0 snm offset column ctrl write1 --corner
ss_hot_low,ff_hot_low,ss_passives_bcs,ff_passives_wcs --samples 0``), which is not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ss_passives_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_passives_wcs
     - ff
     - 1.32 V
     - 125 C
     - wcs

Every block worked at every crossing, and every project row without mismatch was met there
(``make crossings`` on commit 1246dd9). The rows with mismatch were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_low
     - ff_hot_low
     - ss_passives_bcs
     - ff_passives_wcs
   * - Read current of a '1' (uA, cell)
     - 25.9
     - 33.8
     - 43.7
     - 51.5
   * - Read current of a '0' (uA, cell)
     - 36.4
     - 51.0
     - 55.5
     - 78.0
   * - Write-0 lift over VM2 (mV, cell)
     - 710
     - 730
     - 515
     - 902
   * - Write-0 time (ns, write0)
     - 0.89
     - 0.52
     - 0.93
     - 0.38
   * - Read SNM (mV, snm)
     - 176.6
     - 123.7
     - 247.3
     - 121.6
   * - Latch split at SAE, code 0 (mV, column)
     - 29.2
     - 16.6
     - 23.3
     - 10.2
   * - Bitline split at SAE, code 0 / 2 / 7 (mV, column)
     - 102 / 240 / 592
     - 83 / 205 / 474
     - 127 / 341 / 808
     - 86 / 227 / 576
   * - Wordline to SAE, code 1 / 2 / 7 (ns, column)
     - 0.42 / 0.53 / 1.13
     - 0.27 / 0.34 / 0.68
     - 0.32 / 0.40 / 0.81
     - 0.21 / 0.27 / 0.59
   * - Smallest trim step (ps and mV of bitline split, column)
     - 113 / 68
     - 67 / 51
     - 76 / 81
     - 59 / 64
   * - SAE to Q, code 1 (ns, column)
     - 0.53
     - 0.32
     - 0.51
     - 0.23
   * - SAE back low after PREB (ns, column)
     - 1.48
     - 0.95
     - 1.43
     - 0.81
   * - RBLB peak / dip (V, column)
     - 1.334 / -0.247
     - 1.308 / -0.216
     - 1.348 / -0.257
     - 1.562 / -0.237
   * - Data bitline peak / dip (V, column)
     - 1.114 / -0.029
     - 1.128 / -0.027
     - 1.117 / -0.129
     - 1.379 / -0.005
   * - CLK to wordline (ns, ctrl)
     - 0.72
     - 0.45
     - 0.69
     - 0.34
   * - SAE to wordline falling (ns, ctrl)
     - 1.29
     - 0.81
     - 1.25
     - 0.61
   * - Write pulse (ns, ctrl)
     - 5.17
     - 3.77
     - 3.49
     - 3.15
   * - Write end after its clock edge (ns, ctrl)
     - 8.58
     - 6.08
     - 6.68
     - 4.90
   * - Write-1 and write-0 pulse margin (ns, write1)
     - 2.69 / 4.29
     - 1.54 / 3.21
     - 1.95 / 2.47
     - 1.28 / 2.75
   * - Wordline below N3's threshold to driver release (ns, write1)
     - 0.71
     - 0.50
     - 0.73
     - 0.35
   * - FB to precharge (ns, write1)
     - 0.41
     - 0.26
     - 0.41
     - 0.22

The offset bench was run without mismatch and gave under 0.3 mV at every crossing, which shows
only that the amplifier resolves both ends of its bisection there. Code 0 stays below the 37 mV
that the model needs at the latch at every crossing, and every step adds at least 45 ps and 45 mV.
The write at ss_hot_low ends 8.58 ns after its edge, which leaves 1.4 ns of a 10 ns clock, and the
bitlines there are restored 0.79 ns before the next edge. These are the tightest sequences met in
any run. At the crossings the ctrl bench still drove SAE from a stand-in for the replica (the
former replica row driver and a chain of delay cells), so its delays from SAE hold, but it gave no
figure for the replica's own wordline. It now carries the replica column and the timer at code 2,
and at tt the data wordline rises 0.113 ns after the replica's (``signoff sim signoff/queltra.toml
ctrl --corner tt``); it was not run at the crossings again.
