.. ==============================================================================
.. pair_sizing.rst   Sizing of the gm-R input pair
.. ==============================================================================

Input pair sizing
=================

1. Design
---------

The input pair of bba_gmr sets most of the stage's noise and its third-order
distortion, and its gate capacitance divides the signal against the 80 pF
coupling capacitors. The pair is nfet_01v8 with its body at vss, fed from an
NMOS tail and loaded by cascodes, so its drain voltage is fixed.

The chosen pair is two separate devices of W = 300 um, L = 2.0 um in 32
fingers of 9.375 um, at about 345 uA a side at tt (1.15 uA per um of W). The
tail carries 700 uA, of which 10 uA is the cascode bias current returned
through the level-shift resistor. The vcm_in replica in bba_bias stays at
L = 1.8 um and 0.75 uA per um, which puts the tail 25 to 38 mV below the
level of a matched replica and leaves that room to the cascodes.

2. Method
---------

Two decks in ``design/pair_sizing`` are run at each corner by
``design/pair_sizing/run.sh``, which loads the combined ``sky130.lib.spice``
and prints the table below. The corners are tt (27 C), ss (-40 C) and ff
(85 C). The supply does not enter these decks, because gate, drain and tail
are held by sources.

* ``device_noise.sp`` biases one device at the candidate current with its
  drain at 0.3 V above the source and takes its input-referred noise at
  1 MHz from ``.noise``. The thermal (channel) and flicker terms are the
  device's own noise sources. The pair figure is the device total times
  the square root of two.
* ``pair_transfer.sp`` holds the gates at 1.0 V common mode and the drains
  at 0.5 V, feeds the sources from an ideal tail of twice the device
  current and sweeps the differential input over +-20 mV. A cubic fitted to
  the differential drain current over +-15.8 mV gives
  HD3 = a3 A^2 / (4 a1) at A = 15.8 mV peak.

The sweep ranges can be narrowed with the variables ``LENGTHS``, ``WIDTHS``
and ``CURRENTS``. The table was produced by ``design/pair_sizing/run.sh``
with its defaults (32 fingers per device).

3. Results
----------

The table lists each candidate at each corner. Noise is input-referred at
1 MHz, per device for the thermal and flicker columns and for the pair in
the next column. Tail is the common source voltage with the gates at 1.0 V.

=======  ======  ======  ======  =======  ===========  ========  ========  ============  ============  =========  =========
Corner   L (um)  W (um)  I (uA)  gm (mS)  gm/Id (1/V)  Cgg (pF)  Tail (V)  Thermal (nV)  Flicker (nV)  Pair (nV)  HD3 (dBc)
=======  ======  ======  ======  =======  ===========  ========  ========  ============  ============  =========  =========
tt          1.8     300     200     3.35         16.8      2.81     0.291          3.19          2.02       5.35      -59.8
tt          1.8     300     300     4.46         14.9      2.87     0.270          2.82          2.02       4.91      -62.8
tt          1.8     300     350     4.94         14.1      2.89     0.261          2.69          2.03       4.77      -64.1
tt          1.8     400     200     3.60         18.0      3.68     0.305          3.03          1.76       4.96      -57.9
tt          1.8     400     300     4.87         16.3      3.77     0.285          2.66          1.75       4.51      -60.6
tt          1.8     400     350     5.43         15.5      3.80     0.277          2.54          1.75       4.37      -61.7
tt          2.0     300     200     3.27         16.4      3.14     0.288          3.25          1.91       5.34      -60.4
tt          2.0     300     300     4.32         14.4      3.21     0.266          2.88          1.92       4.90      -63.6
tt          2.0     300     350     4.77         13.6      3.24     0.257          2.75          1.93       4.75      -64.9
tt          2.0     400     200     3.52         17.6      4.12     0.302          3.08          1.66       4.96      -58.5
tt          2.0     400     300     4.74         15.8      4.21     0.282          2.72          1.66       4.51      -61.3
tt          2.0     400     350     5.27         15.1      4.25     0.274          2.59          1.66       4.36      -62.5
ss_cold     1.8     300     200     3.91         19.6      2.89     0.246          2.51          1.95       4.50      -57.3
ss_cold     1.8     300     300     5.19         17.3      2.94     0.228          2.22          1.96       4.19      -60.3
ss_cold     1.8     300     350     5.74         16.4      2.96     0.220          2.12          1.97       4.10      -61.6
ss_cold     1.8     400     200     4.22         21.1      3.79     0.257          2.38          1.68       4.13      -55.4
ss_cold     1.8     400     300     5.68         19.0      3.87     0.241          2.10          1.68       3.81      -58.1
ss_cold     1.8     400     350     6.32         18.1      3.90     0.234          2.00          1.69       3.71      -59.2
ss_cold     2.0     300     200     3.82         19.1      3.22     0.243          2.56          1.84       4.47      -57.9
ss_cold     2.0     300     300     5.04         16.8      3.28     0.225          2.27          1.86       4.15      -61.1
ss_cold     2.0     300     350     5.56         15.9      3.31     0.217          2.16          1.87       4.05      -62.4
ss_cold     2.0     400     200     4.14         20.7      4.24     0.255          2.42          1.59       4.11      -56.0
ss_cold     2.0     400     300     5.54         18.5      4.32     0.238          2.14          1.60       3.78      -58.7
ss_cold     2.0     400     350     6.15         17.6      4.35     0.231          2.04          1.60       3.67      -59.9
ff_hot      1.8     300     200     2.97         14.9      2.76     0.328          3.77          2.10       6.11      -61.6
ff_hot      1.8     300     300     3.97         13.3      2.83     0.305          3.33          2.09       5.56      -64.5
ff_hot      1.8     300     350     4.40         12.6      2.86     0.295          3.18          2.09       5.38      -65.7
ff_hot      1.8     400     200     3.17         15.9      3.62     0.344          3.58          1.84       5.70      -59.9
ff_hot      1.8     400     300     4.32         14.4      3.71     0.322          3.15          1.81       5.14      -62.4
ff_hot      1.8     400     350     4.83         13.8      3.74     0.313          3.00          1.81       4.96      -63.5
ff_hot      2.0     300     200     2.89         14.5      3.09     0.325          3.85          1.99       6.13      -62.3
ff_hot      2.0     300     300     3.84         12.8      3.17     0.300          3.40          1.98       5.57      -65.3
ff_hot      2.0     300     350     4.25         12.1      3.20     0.290          3.25          1.98       5.39      -66.6
ff_hot      2.0     400     200     3.10         15.5      4.05     0.340          3.65          1.74       5.72      -60.5
ff_hot      2.0     400     300     4.20         14.0      4.15     0.318          3.21          1.72       5.16      -63.1
ff_hot      2.0     400     350     4.68         13.4      4.19     0.309          3.06          1.71       4.97      -64.2
=======  ======  ======  ======  =======  ===========  ========  ========  ============  ============  =========  =========

4. Choice
---------

The pair meets its distortion share of -61 dBc at ss_cold only with
W = 300 um at L = 2.0 um and 300 uA, which gives -61.1 dBc. The
W = 400 um devices of the same length give 0.9 to 1.2 dB less pair noise,
but miss the distortion share by 2.3 dB at ss_cold. L = 2.0 um is preferred
to 1.8 um because it lowers flicker noise and gains 0.8 dB of HD3 for 12%
more gate capacitance. The gate capacitance of 3.2 pF is below the 4 pF
allowed for the coupling divider.

Pair noise at tt is 4.90 nV/rtHz against a share of 4.5 nV/rtHz, and
5.57 nV/rtHz at ff_hot. The 0.4 nV/rtHz excess at tt is taken from the
margin of the noise row.

Note that the ss_cold rows hold 300 uA. A constant-gm bias lowers the pair
current at ss_cold, because gm/Id rises in the cold while the bias holds gm
against a resistor that reads 14% high. With 300 uA a side at tt the pair ran
at 215 uA at ss_cold, and the whole core gave -58.1 dBc there. The tail was
therefore raised to 700 uA, which runs the pair at 236 uA a side at ss_cold
and 485 uA at ff_hot. The core then gives -59.9 dBc at ss_cold, -63.5 dBc at
tt and -61.0 dBc at ff_hot in the hd3 bench, for 75 uA more supply current
at tt.
