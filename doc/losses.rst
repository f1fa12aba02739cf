Losses at 2 mA and 3.3 V
========================

The table splits the input power of the efficiency run at typical into where it goes. The figures
come from the eff bench (bench/eff.sp) at tt_27c_3v3, VIN 3.3 V and 2 mA, on the schematic, run by
`signoff sim signoff/halver.toml eff --corner tt_27c_3v3` at commit 872ce86 with its starting
state rebuilt by `make steady`. The bench includes bench/metered.inc, a copy of the top level with
a 0 V meter in series with each block's VIN and VOUT pins (written by halver/metered.py), so each
block's share is measured, not estimated.

In steady pulse skipping, CF passes the charge that the core draws from VIN twice, once through S2
in P1 and once through S3 in P2. The core's gross output is therefore 2 VOUT times its VIN charge.
Of that, what does not leave the core's VOUT pin has gone back into the core from VOUT: gate drive,
the refresh of the bootstraps, the VOUTH pump and the charge of the plates' parasitics. The bench
prints it as drive_uw and drive_pj_per_event. What the core draws from VIN beyond its gross output
is the ratio loss, the ceiling of a 2:1 cell regulating below VIN/2.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Share
     - uW
     - % of input
     - Plan's allocation
   * - Output to the 2 mA load
     - 2632
     - 61.2
     -
   * - Ratio loss, (VIN - 2 VOUT) times the core's VIN charge
     - 865
     - 20.1
     - the ceiling, 2 VOUT / VIN = 79.6%
   * - Drive and plate charge from VOUT, 29.1 pJ an event at 25.0 events per us
     - 727
     - 16.9
     - 280 uW from VIN, about 220 uW at VOUT
   * - Control from VOUT (start-up block's VOUT side, divider, comparator, phase generator, controller)
     - 63
     - 1.5
     - together with the next row, at most 300 uW
   * - VIN bias and ladder (start-up block's VIN side)
     - 12
     - 0.3
     -
   * - Input
     - 4300
     - 100
     -

The drive row is 0.355 pJ for each pC that reaches VOUT (81.9 pC an event) against the plan's
0.1 pJ/pC. The core's own ladder bench (bench/core_ladder.sp, VOUT held by a source) puts the gate
drive, refresh and pump at about 17 to 18 pJ an event. The rest of the 29.1 pJ is plate charge that
CF's two passes do not return: CB and its bootstraps' bottom plates (about 1.2 pF, 2 pJ an event
from VOUT), CT's parasitics (about 1.7 pF swinging some 2 V, which the design review puts near
125 uW) and the midpoints. Those split figures are estimates from the schematic's wire loads and are
not measured.

Drive is therefore the share to cut. The plan's lever is more charge for each event at the same
drive. A run with CF at 120 pF and 2.9 nF of VOUT decoupling gave 62.8% (doc/attempts.rst).
