.. ============================================================================
.. design_review.rst   Review findings and their coverage
.. ============================================================================

=============
Design review
=============

The architecture was reviewed against the requirements before design work.
Each finding below is a failing case worked through the architecture without
simulation, with its severity, the fix that the design carries and the bench
or run that now covers it. Cases 11 and 12 came from a second review of the
architecture. Cases 13 to 18 came from a review of the first transistor-level
cut, which ran its own benches at the crossings of the supply, temperature,
process and passive ranges, and of the plan for the rest. Cases 19 to 25 came
from a review of the signed-off macro, with the gm-R core drawn, and of the
plan for the steps beyond the specification. Cases 26 to 32 came from a
review of the macro with every leaf drawn, and of the plan for the sampling
ADC load, the Q channel, the second bandwidth range and the assembled
macros. The figures quoted come from the
schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - HD3 budgeted with the square law. A moderate-inversion pair gives
       -52 to -54 dBc at ss_cold, and the three terms add to about -51 dBc.
     - high
     - Pair sized from a .dc transfer sweep with a cubic fit at three corners
       (pair sizing note): W = 300 um, L = 2.0 um, about 345 uA a side at tt
       and 236 uA at ss_cold. The cascode bias follows the tail, so the
       cascodes keep their margin over corners. HD3 is budgeted as an
       amplitude sum at ss_cold.
     - ``design/pair_sizing/run.sh``; ``hd3`` bench at every corner and over
       10 mismatch samples.
   * - 2
     - Flicker noise of a short pair puts the pair alone at 8 to 10 nV/rtHz.
     - high
     - Long pair (L = 2.0 um, about 3.2 pF), Cc = 80 pF and Rb = 100 kohm.
     - One-device .noise in ``design/pair_sizing/``; ``noise`` bench at
       every corner, which writes each device's share to
       ``noise_shares.txt`` in its run folder.
   * - 3
     - Switches at mid-rail nodes do not turn on at ss_cold and 1.62 V, so the
       gates are left low at release and the tap codes stay at 30 dB.
     - high
     - Fast-settle and equalising switches share one bootstrapped gate (vcm_in
       plus vdd, from a capacitor charged while fs is low). Tap switches are
       NMOS with their bodies at the centre tap.
     - ``ac`` bench prints the 24 and 18 dB codes at every corner;
       ``wakeup`` bench prints the gate common mode against vcm_in at
       release.
   * - 4
     - Precharging 2 x 80 pF through a weak vcm_in replica leaves the gates
       0.12 to 0.37 V short at release at ss_cold.
     - high
     - vcm_in driver with a class-A buffer that sources several hundred uA
       while fs is high.
     - ``wakeup`` bench from coupling nodes at 0 V, with the gate common mode
       at release and the tail drain at 3 us.
   * - 5
     - Operating-point benches start where no clock edge has released the
       sequencer, so the core is powered down or fast-settled.
     - medium
     - ``bba_core_run30``, ``_run24`` and ``_run18`` hold the controls with a
       kit tie cell through the same kit buffers.
     - ``ac``, ``noise`` and ``hd3`` print the tail current, the core current
       and the pd_b and fs levels from .op, and print no figure from a core
       that is not running.
   * - 6
     - The MFB network can set the OTA input common mode below the pair
       threshold, so a CMFB on the first-stage tail locks.
     - medium
     - The OTA CMFB acts on the second-stage sinks, and a bleed on each
       first-stage output lets the outputs rise with the pair off. In
       power-down the outputs are pulled to 0 V.
     - ``function`` bench from outputs at 0 V; ``wakeup`` bench from outputs
       at vdd, with the output common mode printed at release.
   * - 7
     - A start-up run with en high during a 10 us supply ramp can never be
       final 3 us after enable.
     - medium
     - The ramp run is timed from vdd reaching its corner value. A ramp run
       whose final current differs from the step run's by more than 1% scores
       the whole run length.
     - ``startup`` bench at every corner; the planted fault
       ``startup_wrong_gate`` fails it.
   * - 8
     - ready could rise 49 ns before 3.0 us after an early capture.
     - low
     - ready rises 59 clocks after the synchroniser.
     - Icarus run of the RTL and of the Yosys netlist (ready 3.018 us after en
       with en 18 ns before an edge); ``function`` prints ready_us. The
       ``sequencer`` bench sweeps the phase of en over one clock period in
       25 steps and reads ready 3000.001 to 3049.999 ns after en.
   * - 9
     - CI time was undercounted.
     - low
     - Runs shortened (leakage 5.3 us from held cores, measured from the
       first microsecond of the chirp).
     - Bench wall times from the first whole run, in the README.
   * - 10
     - Output resistance of 20 Reff costs 0.42 dB, not 0.3.
     - low
     - Budget of 0.45 dB.
     - ``ac`` bench at every corner.
   * - 11
     - The leakage bench started the tone as a sine, so the 20 mV step at the
       start of a chirp, which the gates see almost whole, was never judged.
     - high
     - The leakage tone starts at its peak at the start of the chirp, in both
       polarities, with a 2 mVpp and a full-scale beat, and gain is taken over
       every microsecond from the first. The response to leakage alone is
       taken off before the 1 MHz fit, so the fast part of the step is not
       read as gain.
     - ``leakage`` bench (eight cores on one sequencer), which also prints the
       differential step at the gates.
   * - 12
     - With en high while vdd rises, the sequencer flops power up in any state
       and ready can rise with the coupling nodes uncharged.
     - medium
     - en must stay low until vdd is within its range; the datasheet states
       it in the port table. No power-on reset is built.
     - Not simulated: the two-state cosim view cannot show an unknown
       power-up state.
   * - 13
     - HD3 of the 30 dB code at 1.0 Vpp fails at 1.62 V and 85 C (-41.2 dBc
       at ff, -48.9 at ss, -49.0 at fs against -55). The gm-R outputs were
       held at vdd/2 while the pair drains rise with temperature, so the
       cascodes kept 0.22 V and left saturation on the signal peak.
     - high
     - bba_gmr takes its own common-mode reference, a res_high_po divider
       from vdd onto the pair drains (R9 to R11), so the outputs sit above
       the drains by 0.29 of the room left to vdd. The cascodes were widened
       to 240 um, which lowers their Vdsat. The filter keeps vcm = vdd/2.
       HD3 at the ten crossings is now -60.4 dBc or better.
     - ``hd3_1mhz_hot_low_supply`` and the matching ac and noise rows, which
       run each locked corner moved to 1.62 V and 85 C in CI;
       ``make crossings`` (crossed-corner record).
   * - 14
     - The lower codes distort far more at full swing, because the load is
       shorted while the pair sees a larger input (-49.4 dBc at 24 dB and
       -38.1 dBc at 18 dB at ss_cold). Only the 30 dB code is bound.
     - medium
     - Closed. The lower codes take their gain from switched source
       degeneration between the two halves of a split tail, and the whole
       gain resistor stays across the outputs in every code, so the pair
       sees the gate-source swing of the 30 dB code at the same output
       swing. On the extracted leaves HD3 at 1.0 Vpp is -66.9 dBc or better
       at 24 dB and -71.2 dBc or better at 18 dB at the locked corners, and
       -61.4 and -62.1 dBc at worst at 1.62 V and 85 C (gm-R notes). The
       datasheet gives HD3 against output swing for each code.
     - The project's rows ``hd3_24db_1mhz``, ``hd3_18db_1mhz`` and their
       ``_hot_low_supply`` forms in CI; ``make swing`` (hd3 bench at eight
       swings, three codes, three corners and each corner at 1.62 V and
       85 C), recorded in ``doc/hd3_swing.md``.
   * - 15
     - A higher gm-R common mode starves the tap switches, whose gate is vdd
       and whose body is the center tap. The 18 dB code read 19.5 to
       19.8 dB at 1.62 V and 85 C in the review's trial.
     - medium
     - The reference keeps the common mode as low as the cascodes allow at
       low supply (0.93 V at 1.62 V and 85 C), and the tap switches were
       widened (M13 360 um, M14 640 um). The 18 dB code stays within 0.15 dB
       of a switch ten times wider at ss, 1.62 V and 85 C (2% of the load
       left in place), and the 24 dB code within 0.13 dB.
     - ``ac`` prints the 24 and 18 dB gains at every corner, at 1.62 V and
       85 C in CI, and at every crossing in the crossed-corner record. The
       tap switches were later removed with the switched degeneration (case
       14). Its switches sit near the tail voltage with their gates at vdd
       and keep at least 0.56 V of overdrive at every corner and at 1.62 V
       and 85 C, and the 30 dB switch adds at most 1.71% of 2/gm there
       (gm-R notes). The rows ``gain_24db_1mhz`` and ``gain_18db_1mhz``
       hold the lower codes in CI.
   * - 16
     - The planted tail-mirror fault names the sequencer bench, but a bench
       that reads parameters made elsewhere never sees the patched netlist,
       and the model bench cannot catch it because its model and its .ac
       reference move together.
     - medium
     - The sequencer bench runs its own block simulations at tt through the
       configuration's netlist (``model/model_params.sh``) and checks each
       code's model gain within 1.5 dB.
     - The planted fault ``tail_mirror_ratio`` (reference drawn with two
       units, in the schematic and the layout script) halves the tail and
       moves the 30 dB code's model gain by about 4 dB and the degenerated
       lower codes by about 2.3 and 1.4 dB, and the ``sequencer`` bench
       counts 4 failures.
   * - 17
     - ready 59 clocks after a two-flop synchroniser comes 3.0 us plus the
       phase of en, so a window of 3.0 to 3.05 us fails by about 1 ns when en
       rises just after an edge.
     - low
     - ready is specified as never before 3.0 us and at most one clock period
       plus cell delays later (README port table).
     - The ``sequencer`` bench sweeps en over one clock period in 25 steps and
       holds ready between 3.0 us and 3.05 us plus 3 ns of cell delay (read
       3000.001 to 3049.999 ns). The function bench prints ready_us (3.012
       to 3.013 us over the crossings).
   * - 18
     - CI took about 190 CPU-minutes for the first cut, and the drawn core,
       the model, the flow and three more faults add more, so a 2-core
       machine would pass its 120 minute limit.
     - high
     - The wakeup bench stops at 4.2 us and reads the final offset and the
       steady-state gain of the same sample from its own operating point, the
       leakage bench runs held cores from their operating point with no
       sequencer, and the supply bench saves only what it measures. The drawn
       core is simulated from an extraction with each device's fingers merged,
       so it keeps the schematic's device count.
     - ``make check`` prints each bench's run count and time after each
       configuration. The clean-clone ``.ci/run`` of commit 8385b3b, with
       the model, the sequencer bench, the flow and all four planted faults
       in it, took 34 processor-minutes and 5.8 minutes on 8 cores. With
       all five leaves drawn and five more analog configurations, the
       clean-clone run of commit e2f7ffe took 119 processor-minutes and
       22.7 minutes, within the 150 processor-minute budget. With the rows of
       the lower gain codes and their fault, the clean-clone run of commit
       a394756 took 86.8 processor-minutes and 16.0 minutes. The comparison
       runs of each shortened bench are in the testbench notes.
   * - 19
     - The I/Q gain match (0.1 dB over 10 samples) fails at today's sizes.
       Each chain's tail reference (10/1 um), gain resistor segments
       (1.41 um wide) and filter units give about 1% of gain sigma, so the
       I-Q difference has a sigma near 0.13 dB and the worst of 10 samples
       near 0.24 dB.
     - high
     - Planned for the Q channel step: the gain match is budgeted term by term
       before the Q channel is drawn, with the tail reference and the bias
       copies at 150 um2 or more, gain resistor segments about three times
       larger in W and L and filter units about twice.
     - Not built yet. A mismatch .ac of each term and the I/Q mismatch rows
       over 10 fixed seeds will cover it.
   * - 20
     - With bw = 1, capacitors at four times their bw = 0 values give f0 near
       2.1 MHz at tt and 2.65 MHz at ff_hot with low R and C, so 4 MHz lies
       only about 8.8 dB down against the 12 dB row.
     - high
     - Planned for the second bandwidth step: bw = 1 capacitors sized from the
       ideal formulas for f0 of about 1.45 MHz and Q of 0.71, trimmed on
       transistors between the 1 MHz edge at ss_cold and the 4 MHz rejection
       at ff_hot, with their switches in an isolated p-well or bootstrapped.
     - Not built yet. The bw = 1 rows at every locked corner and at 1.62 V and
       85 C will cover it.
   * - 21
     - A switched attenuator at the gm-R gates forms a high-pass with Cc
       (about 540 ohm a side for a division by 4 puts the corner near
       2.6 MHz), and rows on the 1 MHz gain and HD3 of the lower codes would
       not see it.
     - medium
     - Closed. The attenuator is struck, and the lower codes use switched
       source degeneration between split tails, with no element at the
       gates. On the extracted leaves each lower code's 100 kHz and 4 MHz
       gains stay within -0.24 and -1.18 dB of its own 1 MHz gain at the
       locked corners and at 1.62 V and 85 C, the same as the 30 dB code.
     - The ac bench's rows ``gain_24db_100khz``, ``gain_24db_4mhz``,
       ``gain_18db_100khz`` and ``gain_18db_4mhz`` at every locked corner
       in CI.
   * - 22
     - The I/Q macro's shared bias precharges four 79 pF gate nodes through
       its fast-settle buffer, so vcm_in reaches its level about 1.15 us after
       pd_b at ss_cold instead of 0.73 us, and the gates may be released short
       of vcm_in.
     - medium
     - Planned for the Q channel step: the buffer's source and sink devices
       double, or each chain gets its own buffer, and the I/Q macro is held to
       the wake-up rows for both channels at the three corners.
     - Not built yet. The wakeup bench of the I/Q macro at the three corners,
       printing the gate common mode against vcm_in at release for both
       chains, will cover it.
   * - 23
     - signoff/bba_gmr.toml ended SIGNOFF OPEN, because its row's bench (the
       chain's ac bench) holds the four undrawn leaves and a row of kind
       analog passes only when every leaf that its bench holds is drawn. Its
       pending reason called that documented behaviour a tool fault.
     - medium
     - The four other leaves are drawn (bba_bias, bba_coupling, bba_ota and
       bba_filter_rc), each with its own analog configuration that lists the
       leaves its row's bench holds. While a row waited for an undrawn leaf,
       its pending reason said so, without a tool reason.
     - The five analog configurations in ``signoff/``, each run whole by
       ``.ci/run``. In the clean-clone run of commit e2f7ffe every one ended
       SIGNOFF PASS and ``signoff/pending`` held no row.
   * - 24
     - ``scripts/crossing_table.py`` judged each crossing's figures against the
       limits again (limit_at, margin, is_miss, worst), which ``signoff sim``
       already does for every row it runs.
     - medium
     - The record takes each row's figure from the run's ``spec/values.csv``
       and its verdict and limit from the line that signoff prints for the
       row. It keeps only the layout of the tables, and a run whose row has a
       figure and no verdict, or a line it cannot read, is a failed run.
     - ``make crossings``, whose record ``doc/crossings.md`` was written anew;
       ``tests/test_crossing_table.py`` tests the reading of signoff's output
       (a verdict taken as printed in both directions, a row with no verdict,
       an unread line, garbled and missing values).
   * - 25
     - The leakage row is met with margin at 40 mVpp, but the datasheet gives
       no leakage level at which the 1 MHz gain drops by 1 dB, which a system
       designer needs to place the TX-RX isolation.
     - low
     - Closed. The datasheet gives the leakage amplitude for a 1 dB drop at
       each locked corner, for a 2 mVpp and a full-scale beat: 69.2 mVpp at
       worst (full-scale beat at ss_cold) and 76.0 to 90.0 mVpp elsewhere,
       on the extracted leaves.
     - ``make leakage-sweep`` (the leakage bench at 40 to 120 mVpp at the
       three corners, ``scripts/leakage_sweep.py``), recorded in
       ``doc/leakage_sweep.md``.
   * - 26
     - The outputs are held to their rows into a static 2 pF, but the ADC
       resets its sampling capacitor to vdd/2 each cycle. With 2 pF a side
       tracking through 100 ohm for 25 ns at 20 MS/s, the values held at the
       end of track give -54.6 dBc of HD3 at tt and -48.7 dBc at ss_cold at
       1.0 Vpp, against -66.7 and -61.9 dBc into the static load, and the
       output common mode rises by up to 60 mV. The class-A second stage of
       bba_ota sinks only its 100 uA.
     - high
     - bba_ota has a class-AB sink (case 29) and bba_filter_rc a kickback
       network at each pin (case 30). The held values give -60.5 dBc at
       ss_cold and -58.2 dBc at ff_hot moved to 1.62 V and 85 C (extracted
       leaves), their gain is 29.6 to 30.4 dB, and the macro draws 1.320 mA
       at tt. The kickback capacitors slowed the wake-up from power-down at
       ss_cold (1.42 dB of wake-up gain error), which the wakeup bench hid
       while it started from the outputs at vdd; it now starts from vss, and
       the OTA's bleed was raised to 16 uA with M6 cut to 63 um. The
       datasheet gives the ADC interface and HD3 against track time
       (make track-sweep).
     - The adc_load bench (2 pF, 100 ohm switch, reset to vdd/2, 20 MHz
       clock with 150 ps edges) and its rows hd3_sampled_1mhz and
       gain_sampled_1mhz at every locked corner and moved to 1.62 V and
       85 C; the loops bench with the ADC tracking and cut off
       (phase_margin_*_unloaded); the planted fault sink_gate_return.
   * - 27
     - ``signoff/pending`` was empty while the specification's own later work
       (the matching Q channel and the second bandwidth range) was not built,
       so the printed list of open items read as if nothing of the
       specification were missing.
     - medium
     - Each unbuilt part stands in ``signoff/pending`` under a key without a
       colon (``q_channel``, ``bandwidth_range``) until it is built.
     - The list of open items that ``make check`` prints after the sign-off.
   * - 28
     - The later steps, each run as a fresh whole-macro transient, would add
       45 to 120 processor-minutes to CI (held values at six corners, the
       I/Q wake-up and separate I/Q current runs, HD3 at 300 kHz in
       bw = 1, the extracted macro's wake-up), and an extracted macro would
       simulate the routed sequencer's kit cells at every clock edge.
     - high
     - Each new bench is timed at one corner before it joins CI: the
       adc_load bench takes about 60 s a run, six runs in CI. The supply,
       hd3 and wakeup records were shortened to make room for it. The
       clean-clone CI of 3759966 still read 159 processor-minutes, on a host
       that ran the hd3 bench of a394756 1.5 times slower than that
       commit's own CI did; the run of 6eaa1d6 read 120.8 (README,
       section 2). Planned for
       the later steps: the I/Q currents come from the I/Q wake-up run, the
       slow benches of today are shortened first where CI would pass its
       budget, and the assembled macro keeps the sequencer's d_cosim view.
     - The bench times that ``make check`` prints and the processor time of
       each closing CI run.
   * - 29
     - A DC-coupled class-AB output stage has no room at ss_cold, where the
       NMOS and PMOS thresholds sum to about 1.78 V against 1.62 V, and a
       copy of the first-stage current into a driver would take most of the
       current left under 1.4 mA.
     - medium
     - Each sink is split: M7 (12 um) takes its gate from the PMOS gate of
       its side through CG (0.49 pF) with its DC from cm_i through RG
       (339 kohm of res_high_po), and M8 (8 um) stays on cm_i. With every
       sink coupled, RG's corner was a pole inside the OTA common-mode loop
       and its margin fell to 27.6 degrees; the split leaves a doublet at
       0.84 and 2.1 MHz, and the loop keeps 80.9 degrees at worst (run CI 3759966).
     - The held-value rows at ss_cold and at 1.62 V and 85 C; the OTA
       common-mode margins with the ADC tracking and cut off
       (phase_margin_ota_cmfb, phase_margin_ota_cmfb_unloaded).
   * - 30
     - The ADC's charge step reaches the OTA's input whatever the second
       stage. The output falls by about 0.2 V within 40 ps, and C2 passes
       0.14 to 0.21 V differential to the pair, which then steers almost
       its whole current (about 0.3 V with the bw = 1 capacitors).
     - medium
     - The bench read 255 to 284 mV of input step with the class-A stage.
       A kickback network at each output pin, outside the filter's feedback
       (RK 1.01 kohm of res_high_po, CK 7.3 pF of MIM to vss), brings it to
       27 to 30 mV and costs 0.2 dB at 4 MHz at ss_cold. The bw = 1 case
       stays with the second bandwidth step.
     - The held-value rows and the input step that the adc_load bench
       prints (input_step_mv).
   * - 31
     - With the bw = 1 capacitors the filter loop's feedback factor near
       80 MHz rises from about 0.5 to 0.8 and its phase lead falls from about
       15 to 5 degrees, so the filter loop can lose about 19 degrees of
       margin, worst with the ADC connected.
     - medium
     - Planned for the second bandwidth step: bw = 1 switches in about twice
       the Miller capacitance of the OTA.
     - Not built yet. The bw = 1 filter margin rows at every locked corner,
       with the ADC capacitors connected and cut off, will cover it.
   * - 32
     - At the I/Q plan's minimum sizes the I-Q gain sigma is about 0.040 dB,
       and the bias's own copy to each chain raises it to 0.048 dB, so all
       10 samples stay under 0.1 dB with a chance of only 68%.
     - medium
     - Planned for the Q channel step: the match budget counts the bias copy
       as a term of its own and aims at 0.035 dB of I-Q sigma, with the
       reference and its copies near 600 um2 each.
     - Not built yet. The printed match budget and the I/Q gain mismatch row
       over 10 fixed seeds will cover it.
