.. ==============================================================================
.. model.rst    Datasheet of the behavioural model of lvds_tx
.. ==============================================================================

======================================
Behavioural Model of lvds_tx
======================================

1 Description
=============

The behavioural model lets a system designer simulate a link with lvds_tx in
place of its 200 transistors and 2600 wiring resistors. It is written in
Verilog-A, ``models/lvds_tx.va``, and compiled by OpenVAF into
``build/models/lvds_tx.osdi`` (``make model``). The subcircuit ``lvds_tx`` of
``models/lvds_tx.spice`` holds the model with its parameters and has the
block's ports in the block's order, so a deck that includes it in place of
the extracted netlist runs unchanged once ngspice has loaded the library
with ``pre_osdi`` in a control block or ``osdi`` in ``.spiceinit``. signoff
loads it through ``signoff/lvds_tx.model.toml``, which adds the library to
the benches of ``signoff/lvds_tx.toml``.

The parameters come from the whole sign-off run of commit 0d9f700, made in
a clean clone on four cores, which ended SIGNOFF PASS, through
``models/params.tcl`` (``make model-params``), whose output is the committed
netlist. ``make model-check`` runs the model in the dc, zdiff, zcm and prbs
benches at tt, ss_cold_high and ff_hot and holds every figure to the
extracted block's figure of the same ``make test`` run.

2 Ports
=======

The model's ports are given in the following table. The Verilog-A module
has the sense node vcms as a ninth terminal, which the subcircuit keeps
inside, so that the benches' nodesets on ``xdut.vcms`` find it.

=======  =========  ==================================================================
Port     Direction  Model
=======  =========  ==================================================================
vdd      inout      supply, the top current, the quiescent and the switching current
vss      inout      ground, the tail current and the common-mode charge
inp      input      data, no current, compared with inn without checking levels
inn      input      complement of inp, both must swing from 0 to vdd at the block
ibias    input      resistor to vss, whose current sets the tail current
vref     input      common-mode reference, no current
outp     output     switched tail current, output impedance, common-mode feedback
outn     output     as outp
=======  =========  ==================================================================

3 Elements
==========

The model is built from the parts of the following table.

==========================  ===================================================================
Part                        Model
==========================  ===================================================================
Tail current                the ibias current times tail_ratio, with linear slopes in vdd and
                            temperature, taken in equal halves from both pins
Predriver and switches      four sliced ramps for the delay, then two ramps a skew apart, each
                            steering half of the tail current from the low pin to the high pin
                            through a tanh of the edge's width. OpenVAF compiles no delay
                            operator, so the ramps stand in for it
Differential impedance      a sense resistor from each pin to vcms, with a temperature slope,
                            a capacitor on each pin, and a resistor and capacitor from each pin
                            to a top and a tail node that follow the switches
Common-mode feedback        an amplifier from vcms against vref into a gate node, a Miller
                            capacitor from the gate to vcms and a top transconductance that
                            feeds both pins, with the open loop's common-mode resistance at
                            the pins. Its loop gain is first order from the dominant pole to
                            the unity-gain frequency
Common-mode charge          a charge drawn from both pins at each crossing of the switches,
                            which grows with the inputs' edge and has slopes in vdd and
                            temperature
Supply current              the top current, a quiescent current in proportion to ibias and a
                            charge from vdd at each transition in proportion to vdd
==========================  ===================================================================

4 Parameters
============

The parameters of the committed netlist are given in the following table,
each with the figures of the run of 0d9f700 that set it.

==================  ============  ==================================================================
Parameter           Value         Source in the run
==================  ============  ==================================================================
bias_resistance     9894.6 ohm    vbias_v of the dc bench at tt over the reference current
tail_ratio          35.968        Vod times (1/100 + 1/zdiff) at the 11 corners, fitted in vdd
tail_vdd_slope      0.0202 /V     and temperature, over the reference current
tail_temp_slope     -1.14e-5 /K
supply_rest_ratio   -0.297        isupply at tt less the reference and the tail, over the reference
sense_resistance    2653 ohm      half of zdiff at 1 kHz, fitted in temperature over the corners
sense_temp_slope    -4.95e-4 /K
branch_resistance   704.2 ohm     zdiff at 100 MHz less the sense pair and the pins, as a series
branch_cap          3.584 pF      resistor and capacitor across the pins
pin_cap             0.487 pF      zdiff at 1 GHz less the sense pair and the branch
cm_resistance       3154 ohm      zcm at 1 kHz times one plus the loop gain at 1 Hz (line 0)
top_gm              6.058 mS      zcm at 1 MHz above zcm at 1 kHz, over the unity-gain frequency
ota_gm              86.8 uS       the unity-gain frequency, 13.82 MHz, times 2 pi miller_cap
ota_resistance      907.7 kohm    the loop gain, 63.55 dB, over the top and output gains
miller_cap          1 pF          a scale of the amplifier, not the block's capacitor
predriver_delay     197.7 ps      data's middle to the zero crossing of the driver's current
switch_skew         72.8 ps       the current's -50% point to its +50% point
switch_edge         27.7 ps       the current's -80% to +80% time less the skew, over ln 4
kick_charge         0.295 pC      common-mode charge of a transition at both input edges, as a
kick_edge_slope     94.0 uC/s     straight line in the edge
kick_vdd_slope      0.400 /V      ring_vcm_low's dip below Vcm at the 11 corners at 0.1 ns,
kick_temp_slope     -4.27e-4 /K   fitted in vdd and temperature
switch_charge_cap   0.416 pF      isupply_switching less isupply at tt, per transition, less the
                                  common-mode charge, over vdd
==================  ============  ==================================================================

supply_rest_ratio is negative, a current of about -30 uA. The tail is fitted
as Vod over the load and zdiff in parallel, and zdiff at 1 kHz is a
small-signal figure, so the model's tail exceeds the current that the
block's top source draws by about that much.

The driver's current is not printed by any bench, so ``models/params.tcl``
recovers it from the prbs bench's waveforms at tt with 0.1 ns edges. It
averages the 64 transitions of the pattern on a 2 ps grid and adds the
currents of the pin and near capacitors, the near load and the sense pair and
of the far capacitors and load, which carry the line's current. The current
turns in two steps, about -1 to -0.35 and then to +1, which the two ramps a
skew apart follow. The common-mode charge is the least, after data's middle,
of the charge that the pin, near and far capacitors hold below the common
mode of the half UI before, with the charge that the model's own common-mode
conductance lets in since.

5 Check
=======

``make model-check`` runs ``checks/model_check.tcl check``. It runs the model
through ``signoff sim signoff/lvds_tx.model.toml`` with ``--schematic -D
netlist=models/lvds_tx.spice`` in the dc, zdiff, zcm and prbs benches at the
three corners, and in the prbs bench at tt with 0.2 ns UI and 0.1 ns edges.
It runs the extracted block through ``signoff sim signoff/lvds_tx.toml`` in
the prbs bench at the same point and in the zcm bench at tt. It then reads
the extracted figures of every row of the four benches from
``build/signoff/lvds_tx/spec/values.csv`` of the whole run, at each corner
and place, and holds the model's least and greatest value at each place to
the extracted block's. signoff writes a value once where both data states
print the same, so the two sides are held by their extremes and not by
their order.

The tolerances are set once in the check, as the following table gives.

===============================  =========  =====================================
Figure                           Tolerance  Source
===============================  =========  =====================================
vod, vcm                         2%         rows of the dc bench
ring_vcm_low, ring_vcm_high      2%         rows of the prbs bench, common mode
isupply, isupply_switching       5%         rows of the dc and prbs benches
eye_height                       10%        row of the prbs bench
zdiff, zcm                       20%        rows of the zdiff and zcm benches
eye_height_5g_mv                 20%        far-end eye at 5 Gb/s, both netlists
far_delay_5g_ns                  20%        far-end eye's centre from its bit's edge
zcm_1m_ohm                       20%        zcm at 1 MHz, both netlists
===============================  =========  =====================================

The far delay is the eye's latency and phase as the prbs bench's post script
prints them, (latency + (phase + 0.5) / 32) UI, so that a doubled predriver
delay misses even where the eye stays open. The check prints each figure of
both sides with its error and ends with the count of misses. It exits
non-zero on a miss, on a missing values.csv, row or log and on a garbled
figure, and on a simulation that gave no figure. signoff sim exits 1 when a
figure misses its own row, so a run is judged by its last line and by the
words that signoff prints for a run without a figure.

6 Figures
=========

The check of the committed netlist against the whole run of 0d9f700, run
from commit 0d9f700's tree with the model files beside it, held 58 of 58
figures within their tolerance. The check in the clean-clone ``.ci/run`` of
1cdfd34, against that run's own whole sign-off, printed the same table. The following table gives the largest error
of each row at each corner, over both edges of the prbs rows and both data
states.

=================  ==========  ============  ==========  =========
Row                tt          ss_cold_high  ff_hot      Tolerance
=================  ==========  ============  ==========  =========
vod                -0.11%      +0.73%        +0.07%      2%
vcm                +0.10%      -0.12%        +0.17%      2%
ring_vcm_low       -0.38%      +1.46%        -1.22%      2%
ring_vcm_high      -0.95%      -1.56%        -0.62%      2%
isupply            +0.15%      +0.66%        +0.15%      5%
isupply_switching  -0.27%      +1.13%        -1.17%      5%
eye_height         -0.16%      +0.68%        -0.02%      10%
zdiff              -1.89%      +0.70%        +5.45%      20%
zcm                +5.42%      +12.94%       -15.35%     20%
=================  ==========  ============  ==========  =========

The dynamic figures at tt on both netlists are given in the following table.

==================  ================  =======  ================  =========
Figure              Extracted         Model    Error             Tolerance
==================  ================  =======  ================  =========
eye_height_5g_mv    232.24            276.62   +19.1%            20%
far_delay_5g_ns     0.4469            0.4469   0.0%              20%
zcm_1m_ohm          12.10 and 12.16   10.77    -11.0 and -11.4%  20%
==================  ================  =======  ================  =========

The eye at 5 Gb/s stands closest to its tolerance. Its worst bits on both
netlists are a single one after a run of zeros and a single zero after a run
of ones, which read 115 mV on the extracted block and 141 mV on the model.
An edge that comes later after a long run than after a short one would give
that pattern. The 400 Mb/s run settles within each UI and can't show such a
data-dependent delay, so the model has none. With a 10 ps step in place of
the deck's 35 ps the eye read 233.5 mV on the extracted block and 280.4 mV
on the model.

The model is held only to the figures of the table. At tt it reads zcm at
100 MHz as 88 ohm against the block's 145 ohm and a supply current of 7.9
mA against 6.8 mA at 5 Gb/s. It follows vdd and temperature but not the
process corner, which sets most of the spread of zdiff and zcm.

7 Tests
=======

``tests/model.test`` holds the check and the generator with the cases of
the following table. The five planted faults are deliberate test bugs in
``tests/cases/model/faults.tcl``, each applied to a copy of the committed
netlist, which runs the benches named there at tt against the named run's
figures in ``tests/fixtures/model/``. A fault passes its test when its
figure misses and the same figure of the committed netlist does not.

====================================  ==============================================================
Case                                  Holds
====================================  ==============================================================
clean-within                          the committed netlist misses nothing at tt
fault-tail_double                     tail current doubled, vod misses
fault-edge_double                     switch edge doubled, eye_height_5g_mv misses
fault-delay_double                    predriver delay doubled, far_delay_5g_ns misses
fault-ugf_double                      Miller capacitor halved, so the unity-gain frequency doubles
                                      with the gain at 1 Hz unchanged, zcm_1m_ohm misses
fault-polarity_swapped                outputs swapped, vod misses
measures-second-simulation            the generator's measures on the model's own run give back
                                      its delay within 10%, skew within 25% and edge within 30%
far-delay-hand                        one UI more of predriver delay moves the far delay by one UI,
                                      within three of the 32 phases
driver-current-hand                   the recovered current of an RC step is the step
kick-hand                             a -10 mV step on 1 pF pins holds 20 fC
judge-edge-0.02 to judge-edge-0.20    a figure just inside each tolerance passes and just past it
                                      misses, above and below
place-orders, place-least-misses      least and greatest are held alike in either order
missing-row, garbled-values,          a missing row, garbled line, missing values.csv, missing post
missing-values, missing-fast,         log, garbled figure, a row without a tolerance, a failed run
garbled-printed, row-without-         and a missing netlist fail
tolerance, sim-failed,
missing-netlist
fit-exact, fit-singular,              the generator's least squares, SPICE numbers, deck elements,
spice-number, element-parameter,      admittances and log figures, and their failures
inverse-hand, printed-missing
====================================  ==============================================================

8 Run Times
===========

On the tree of 0d9f700 with the model files beside it, the check took 1 min
58 s of wall time under ``taskset -c 2,3``, of which about 77 s was the
extracted block's prbs run at 5 Gb/s. In the clean-clone ``.ci/run`` of
1cdfd34 under ``taskset -c 0,1`` it took about 76 s, read from the times of
its run folders, of which 47 s was that run, and the whole ``.ci/run`` took
63 min 58 s. ``openvaf`` compiled the model in
0.3 to 0.5 s. ``tests/model.test`` took 52 s beside other runs on the
machine.
