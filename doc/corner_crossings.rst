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

Every block worked at every crossing, and every project row without mismatch was met there. The
rows with mismatch were not run at the crossings. The column figures come from a second run of the
column bench alone (``signoff sim benches/crossings.toml column``), after its window was lengthened
to see SAE return at the slow crossings.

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
   * - Split at SAE, code 0 / 1 (mV, column)
     - 254 / 280
     - 223 / 245
     - 375 / 408
     - 242 / 269
   * - Wordline to SAE, code 1 / 7 (ns, column)
     - 0.54 / 0.76
     - 0.36 / 0.49
     - 0.41 / 0.57
     - 0.28 / 0.41
   * - SAE to Q, code 1 (ns, column)
     - 0.60
     - 0.37
     - 0.59
     - 0.27
   * - SAE back low after PREB (ns, column)
     - 1.59
     - 0.99
     - 1.49
     - 0.79
   * - Smallest trim step (ps, column)
     - 37.3
     - 22.2
     - 25.2
     - 20.2
   * - CLK to wordline (ns, ctrl)
     - 0.70
     - 0.43
     - 0.67
     - 0.33
   * - Write pulse (ns, ctrl)
     - 5.09
     - 3.73
     - 4.21
     - 2.90
   * - Write end after its clock edge (ns, ctrl)
     - 8.26
     - 5.87
     - 7.14
     - 4.55
   * - Write-1 and write-0 pulse margin (ns, write1)
     - 2.78 / 4.39
     - 1.68 / 3.34
     - 2.91 / 3.46
     - 1.23 / 2.69
   * - Wordline below N3's threshold to driver release (ns, write1)
     - 0.61
     - 0.40
     - 0.59
     - 0.33
   * - FB to precharge (ns, write1)
     - 0.42
     - 0.26
     - 0.41
     - 0.20

The offset bench was run without mismatch and gave under 0.2 mV at every crossing, which shows
only that the amplifier resolves both ends of its bisection there. The write at ss_hot_low ends
8.26 ns after its edge, which leaves 1.7 ns of a 10 ns clock and is the tightest sequence met in
any run.
