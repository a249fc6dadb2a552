Design review findings
======================

The plan was reviewed before any circuit was drawn, and the findings below were fixed in the
plan. This table keeps each failing case, the fix that is now in the circuit, and the run that
shows it. A run marked *to come* is named with the reason it cannot be closed yet. Every figure
comes from the schematic netlists at tt, 27 C, unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 8 22 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix built
     - Run that covers it
   * - DR-1
     - The published level shift closes a loop across the supply, so the buffer standby current
       grows 7 to 40 times with the supply excess and a disabled buffer draws more than an
       enabled one.
     - blocks the design
     - M6 has its own gate node. A floating class-AB pair joins the two gate nodes, biased from
       ibias through diode stacks matched to 4 of the 100 fingers of M5 and M6, so Isb is a
       fixed multiple of ibias.
     - Bench isb (signoff sim, tt): Isb of buffer P is 295.9, 298.7 and 302.1 nA at 3.0, 3.3 and
       3.6 V, a change of 2.1% (project row isb_supply, at most 20%, run at tt, ss and ff in every
       signoff run). One OTA with the bias block draws 2.94 uA with en high and 6.4 nA with en low.
       In the whole CI run of commit c9a456c the change is 2.13% at ss and 2.0% at ff.
   * - DR-2
     - With every node at 0 V each follower is cut off, every NMOS copy sinks about 1 uA and the
       CMFB cannot lift the node, so the all-low state is a valid solution.
     - blocks the design
     - A limiter (ML) in the floating PMOS drain keeps I(M6) under 4 Isb when M1 is off. Each CMFB
       has clamps that conduct beyond 0.3 V of error and give about 200 nA into the sense node.
     - Whole CI run of commit c9a456c: bench startup settles every node common mode to within
       20 mV of vcm in 0.30 ms at tt and ff, and at ss its transient stops with "timestep too
       small" at 44 us, so that corner is open and listed. Bench recovery: node 1 falls 292 mV to
       313 mV during the 1 ms overload and is back within 20 mV 0.12 ms to 0.13 ms after the input
       returns, at every corner. Review deck dr2_states (tt): an operating point started with every integrator node at
       0 V converges to within 2.8 mV of vcm. The run from every node at vdd (review deck dr2_from_vdd, nodes
       held at vdd through bench switches and released at 0.11 ms) is still open: its transient
       reached only 0.96 ms in 27 minutes of one core, so no settling figure came out of it. A
       first attempt that started the nodes at vdd with the supply at 0 V aborted at 41 us.
   * - DR-3
     - Supply-dependent Isb and 3% to 6% mismatch of small output copies give 15 dB to 20 dB of
       PSRR.
     - breaks a row
     - Isb no longer follows vdd (DR-1). The copies are 40 um2 and cascoded.
     - Bench injection (signoff sim, tt, ten mismatch samples): at most 7.8 pA/V of
       differential output current per volt on vdd at 100 Hz, against the 70 pA/V budget (project
       row supply_injection). In the whole CI run of commit c9a456c the worst sample gives 10.4 pA/V
       (ff) and the worst PSRR is 65.8 dB (ff, 68.3 dB at tt).
   * - DR-4
     - A worst code step of 15.8% plus temperature, supply and mismatch spread exceeds the
       200 Hz to 300 Hz window.
     - breaks a row at some process points
     - b0 and b1 switch 2 and 4 units onto a base of 15, and b2 raises IG so the whole array
       scales by 1.57. The trim search picks the code nearest 249 Hz in log ratio.
     - Review deck dr4_temperature (tt, 3.3 V, code 3): 246.6, 235.1 and 217.7 Hz at 0, 27 and 70 C,
       so the cutoff follows T^-0.55, not the T^-0.85 the budget assumed, and the temperature
       factors are 1.049 and 0.926 instead of 1.083 and 0.892. In the whole CI run of commit c9a456c
       the trimmed cutoff lies between 216.7 Hz and 278.5 Hz over all twelve combinations. The run
       with the capacitors scaled so that the 27 C cutoff falls mid-step is still to come, outside CI.
   * - DR-5
     - The model's capacitance taken from drawn area misses the MIM corner by 10%.
     - breaks a row
     - The model bench takes each node's C from an AC simulation of its bank, with its loads and
       the OTA pins, at the corner that signoff gives, so the MIM corner is in the model.
     - `make model-records` on commit 1169b1d (Model records): C3 is 21.783 pF at tt, 23.906 pF
       at ss and 19.660 pF at ff, and model_cutoff stays within 1.26%, 1.18% and 1.67% at tt, ss
       and ff in `signoff run signoff/cenota.toml` on commit 63cc003. tests/test_model_measure.py
       checks the bank measurement against one MIM capacitor at the kit's corners (1.1 times
       nominal at cap_wcs).
   * - DR-6
     - A class-A correction of +-2 Iq at the outputs costs about 78 uV of noise per OTA.
     - degrades margin
     - The CMFB injects its correction at the buffer outputs, ahead of the 1/100 mirror.
     - Review deck dr6_ota_noise (tt, code 3): one OTA gives 49.8 uVrms input-referred from
       0.5 Hz to 250 Hz against the 75 uV budget. The output copies give 47.4 uV, each buffer 10.4 uV,
       the CMFB 4.2 uV and the array 1.7 uV. The noise bench of the whole CI run of commit c9a456c
       gives 90.7, 70.5 and 102 uVrms for the filter at tt, ss and ff.
   * - DR-7
     - A short replica needs 0.3 uA of IG and brings the filter to 62 uW.
     - degrades margin
     - The replica is three long array halves in parallel at IG = 100 nA (225 nA with b2).
     - Review deck dr7_branches (tt): one OTA draws 1.51 uA at code 3 (local bias 104 nA,
       each buffer 471 nA, array 104 nA, output stage 57 nA, CMFB 306 nA) and 1.67 uA at code 7.
       Bench power in the whole CI run of commit c9a456c: 66.1 uW for the whole filter at tt,
       against 80 uW.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 8 22 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix built
     - Run that covers it
   * - 2-1
     - The replica current leaves through the array midpoint into the two buffers, about 125 nA
       each, which the 1/100 mirror turns into 1.25 nA of common-mode error per output, more than
       a 120 nA CMFB can correct ahead of the mirror.
     - breaks a row
     - The array sinks a matched copy of IG (and of the b2 extra) from its midpoint. What remains
       is mismatch of the output copies, about 0.13 nA per output, and the CMFB range is
       +-200 nA at the buffer outputs (+-2 nA at the OTA outputs) for 300 nA of standby current.
     - Array testbench at tt: at most 2.1 nA leaves the midpoint at any code. CMFB testbench:
       +-165 nA at +-150 mV of common-mode error. Output-stage testbench: 0.017 nA of systematic
       imbalance per output.

Third review
------------

The landed ladder was measured again, and the plan gained a disabled state that holds every
node, a trim search by bisection, an enable bench and a drawn OTA. The first five rows are the
repairs found on the landed ladder, the others the cases of the review of the amended plan.
Figures of ladder benches come from the drawn OTA as extracted with its fingers merged, unless a
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 8 22 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix built
     - Run that covers it
   * - 3-A
     - The whole CI run took 64 to 71 minutes on 8 cores. Every code of the trim search ran an
       `op` and then an `ac` that computed the same operating point again, 18 operating points a
       trimmed run, and the sweep, cmloop, buffer and power benches did the same.
     - degrades margin
     - The trim search bisects the rising code table in three or four AC analyses, and every
       measuring analysis keeps its operating point for the common-mode check (design note CI run of 71 minutes).
     - tests/test_measure.py compares the bisection with the exhaustive pick for targets beside
       every step and outside the table, and fails a falling table. tests/test_trim.py counts the
       operating points of each kind of run on the stand-in ladder (at most five, six for psrr).
       The whole CI run on a clean clone of commit b9e1ba0 took 17.8 minutes on 8 cores, against
       64 to 71 minutes before.
   * - 3-B
     - With en low only ibias was cut, and the bias nodes were left to leakage: 152 nA at ff, an
       en-low operating point only through the transient fallback, and a transient that stopped
       within 10 us of en starting to fall.
     - breaks a row
     - Every diode-held gate of the OTA is held at its off rail by a switch from en or enb
       (cenota_ota gains en and enb). The enable and power benches gave each en edge as 21 breakpoints 0.5 us apart (one plain ramp since case 5-9) and use the sparse solver, because ngspice failed to converge on a step across the point where the holds take over, and KLU stalls once they are on (design note Disabled state and the en transient).
     - Bench enable (signoff sim): every node back within 20 mV of vcm 0.092 ms (tt), 0.099 ms (ss) and
       0.083 ms (ff) after en rises. Bench power: 10.5 nA (tt), 9.5 nA (ss) and 14.8 nA (ff) with en
       low, 2 ms to 12 ms after the edge, against the project's 100 nA.
   * - 3-C
     - The start-up transient at ss stopped with "timestep too small, trouble with node vdd" at
       43.6 us (commit c3ed810, schematic).
     - breaks a row
     - The floating inner nodes of the open b0 and b1 branches fell 1.4 V while their units turned
       on, with nothing but junctions on them. The drawn OTA puts 11 fF to 13 fF of wiring there,
       and every ladder bench simulates its extraction (design note Start-up transient at ss).
     - Bench startup at ss: 0.346 ms (signoff sim, extracted OTA), and 0.326 ms to 0.346 ms at the
       four crossings, 1.22 ms and 1.24 ms with a 1 ms ramp at ff and ss (Runs at the crossings).
   * - 3-D
     - The review run that releases every node from vdd took 27 minutes for 0.96 ms of its
       transient and gave no figure.
     - degrades margin
     - The run uses the node fixture (nodes 1 and 5 with every OTA that drives them) and saves only
       the measured nodes.
     - `signoff sim benches/review/review.toml dr2_from_vdd`: held at 3.29, 2.99 and 3.59 V, both
       node common modes are back within 20 mV of vcm 0.088 ms (tt), 0.111 ms (ss) and 0.076 ms
       (ff) after release, 6 minutes of wall time for the three corners.
   * - 3-E
     - The common-mode loop was measured by a voltage injection alone. On the drawn OTA the sense
       inputs of four OTAs load node 1 about as much as its own capacitance, so at tt and ff the
       measured gain never crossed unity, and elsewhere it read 106 deg to 154 deg.
     - breaks a row
     - cmloop combines a voltage and a current injection, T = (Tv Ti - 1)/(Tv + Ti + 2).
     - tests/test_cmloop.py: a stand-in loop with as much sense as node capacitance gives its
       known unity gain within 1% and 90 deg. Bench cmloop: 81.8 deg to 82.9 deg at tt, ss, ff and
       the four crossings, every code.
   * - 3-1
     - Holding gp and gn alone shorts the floating class-AB pair, whose bias nodes decay only by
       leakage.
     - breaks a row
     - vbn is held at vss and vbp at vdd with the other nodes, and so are the b2 mirror, the CMFB
       mirrors and clamps and the output stage's cascode bias.
     - Bench power with en low at tt, ss and ff, 2 ms to 12 ms after en falls, from the transient:
       at most 14.8 nA (ff).
   * - 3-2
     - The enable row as first written asked for the tone within 1% after 5 ms, which the slowest
       Butterworth pole cannot give.
     - breaks a row
     - The enable rows ask for every node common mode within 20 mV of vcm within 5 ms, and the
       tone's amplitude within 1% 20 ms after en rises.
     - Bench enable at tt, ss, ff and the four crossings (project rows enable_settle and
       enable_amplitude): at most 0.099 ms and 0.0003%.
   * - 3-3
     - A bisection of three or four AC analyses, a common-mode op and the measurement make five to
       seven operating points a run.
     - degrades margin
     - The common-mode check reads the measurement's own operating point, so a run holds the
       search and one measuring analysis (two for psrr).
     - tests/test_trim.py (at most five operating points, six for psrr); the whole CI run's wall
       time in the README.
   * - 3-4
     - Magic extracts each finger as a device of its own, which multiplies the ladder's devices.
     - breaks a row
     - layout/merge_fingers.py merges the parallel fingers of each device into one with w and ng,
       and signoff takes that netlist as the OTA's extraction (design note Extracted OTA with one device per finger).
     - One ladder operating point at tt: 14.6 s on the schematic, 231 s on the netlist with one
       device per finger (which also lands at 0.25 V instead of vcm), 15.9 s with the fingers
       merged. Every ladder bench of the CI run simulates the merged netlist.

The drawn OTA covers 83,993 um2 (signoff's figure cenota_ota.area_um2 from `signoff run
signoff/cenota_ota.toml` on commit 1169b1d), 1.20 times the plan's 0.07 mm2: the four 100-finger
arrays of M5 and M6, in nine rows of 14 fingers with their dummies and tap rows, take about
25,300 um2 at the least, and the three regions are joined through a channel of Metal3 tracks at
1.2 um pitch. Three recorded attempts at the area and the floor that analysis gives are in the
design note Area of the drawn OTA.
The matching the layout gives each ratio:

- The output copies (1/100) and the class-AB diodes (the Isb multiple) are fingers of the same
  4/10 um geometry inside the M5 and M6 arrays of their buffer, beside the array's centre row,
  with a dummy at each row end.
- Every triode unit is one 0.3/84 um finger; the replica's three units sit at the centre of one
  column and the halves A and B alternate outwards from it, so the b0 and b1 branches have common
  centroids with the base.
- The CMFB's four input devices form a common-centroid quad, and its output copies alternate
  finger by finger.
- In the extracted netlist of commit 1169b1d (build/extracted/cenota_ota.spice, the capacitors
  on each net summed) bufp and bufn carry 600.7 fF and 594.6 fF (1.0% apart), outp and outn
  19.74 fF each, and the gate nodes of the two buffers match within 0.01%.

Fourth review
-------------

A review of the landed circuit, before the EEG range and the drawn macro build on the OTA. Cases
4-1 and 4-4 are those of the review of the EEG range and the drawn macro; the others are repairs
found in the same review and carry letters. Figures of ladder benches come from the drawn OTA as
extracted with its fingers merged, the bias block and the capacitor banks as schematics. The
runs named in the earlier tables were made on earlier circuits; the CI run covers their rows on
this one, and the review decks (`make review`) and the crossing runs were not made again.

.. list-table::
   :header-rows: 1
   :widths: 8 22 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix built
     - Run that covers it
   * - 4-1
     - While en fell, the 1/1 um hold pulled the array gate's 5.3 pF down in about 20 ns, and the
       triode channels dragged their midpoints with it: the array midpoint went 628 mV to 879 mV
       below vss and the b2 switch node about 0.5 V below, forward biasing their junctions into
       the substrate (bench edge at tt, ss and ff, codes 3 and 7, 10 ns and 10 us edges, on the
       circuit of commit 1a68981).
     - breaks a row
     - cenota_bias squares en once with a Schmitt trigger, and its outputs en_out and enb switch
       both polarities of every hold on one edge. Each channel midpoint of the array (mid and the
       b0 and b1 midpoints) has a 1/1 um hold to vss that sinks the channel charge while the gate
       falls. The plan's two fixes were run first and missed: the gate held to the midpoint left
       495 mV on the b0 midpoint, and long holds on the gate left 477 mV at 1/40 um and 312 mV at
       1/320 um (design note Enable edge).
     - Project row enable_excursion (bench edge, one OTA with the bias block, tt, ss and ff, codes
       3 and 7, 10 ns and 10 us edges) in the CI run of commit c8ea423: 156.7 mV to 193.6 mV
       against 300 mV, worst at ff, code 7, 10 us edge, where mid reaches -0.194 V; the b2
       switch node stays within -0.014 V and 0.001 V.
   * - 4-4
     - The power row was measured at code 3 with iref fed from a supply of its own. At code 7 with
       iref's supply counted the filter drew 79.5 uW (76.1 uW from vdd, 3.4 uW from iref's
       supply), under 1% below the specification's 80 uW and over the plan's 72 uW.
     - degrades margin
     - The power bench sets code 7 and prints the supply and reference power apart. Four standing
       currents of the OTA are lower, about 210 nA an OTA: Isb from 285 nA to about 250 nA, MB's
       reference branch at half, the local pbias branch at half and the output cascode bias at
       half. Three attempts that missed other rows are recorded (design note Power at the
       highest-current code). The project row power_budget holds the sum to 72 uW at tt.
     - Bench ota_tb (`signoff sim benches/crossings.toml ota_tb --corner tt`, schematic leaves):
       1,597.5 nA an OTA at code 7, from 1,806.8 nA. Bench power at tt in the CI run of commit
       c8ea423: 71.24 uW (67.86 uW from vdd, 3.39 uW from iref's supply), against 80 uW (power)
       and 72 uW (power_budget); every other row of the run is met.
   * - 4-A
     - `make` stopped on a fresh clone: `all` built the netlists and the sweep, but not the
       extracted OTA that the sweep simulates.
     - blocks a user
     - The sweep target depends on the extracted OTA, so `make` draws, extracts and merges it
       first (commit 5bff134).
     - `make` in a fresh clone of commit ccb35be with an empty HOME netlisted the leaves, drew,
       extracted and merged the OTA and printed the eight cutoffs (166.96 Hz to 370.92 Hz at tt)
       in 2 min 10 s.
   * - 4-B
     - With en low the real-number model set its five nodes to zero, while the circuit holds their
       charge, so a record across an en pulse restarted from rest.
     - model differs from the circuit
     - model/cenota.sv holds its nodes while en is low. The testbench checks that the output stays
       frozen with en low and that it resumes from the held state when en rises
       (en_hold_drift_v, en_resume_step_v).
     - tests/test_model_tb.py runs the testbench on the model and on a copy with the planted
       patch tests/cases/model_clears_nodes.patch, which zeroes the nodes again; the copy fails
       the hold check. The model bench of the CI run passes its testbench at tt, ss and ff.
   * - 4-C
     - The common-mode loop bench's node fixture left out G12's inputs on node 1 and G54's on
       node 5, so the node the loop drives missed the gate load of its next stage.
     - degrades margin
     - The fixture instantiates G12 and G54 as gate loads of nodes 1 and 5, fed from spare bias
       outputs, each driving a node held at vcm (commit 8b78c95).
     - Bench cmloop in the CI run of commit c8ea423: phase margin 81.9 deg to 82.9 deg at tt, ss
       and ff, every code, against 55 deg.
   * - 4-D
     - The enable bench took its en-low drift from node 1 alone, while the worst of the five nodes
       drifts further.
     - report error
     - disabled_cm_mv is the worst node common-mode drift of the five nodes over the 2 ms that en
       is low.
     - Bench enable in the CI run of commit c8ea423: the worst node drifts 58.3 mV (tt), 50.5 mV
       (ss) and 68.3 mV (ff) over the 2 ms, and every node is back within 20 mV of vcm at most
       0.162 ms after en rises.
   * - 4-E
     - Only the model ran the 60 Hz and 80 Hz two-tone test.
     - unverified claim
     - `make two-tone` runs it once on the trimmed transistor ladder at tt (100 mVpp, IM3 at 40 Hz
       and 100 Hz), outside CI, and writes the result beside the model's in the Model records.
     - `make two-tone` on commit ccb35be (trimmed ladder at tt, code 4, extracted OTA): IM3 70.2 dB
       at 40 Hz and 62.2 dB at 100 Hz below one tone at 100 mVpp a tone, against the model's
       70.2 dB and 62.0 dB (Model records); the two differ by at most 0.3 dB.
   * - 4-F
     - A 0.6 s transient of the ladder with a sampled ECG-like input stopped with "timestep too
       small" at 150.25 ms under the options line of the sign-off (KLU), with the code2 source's
       branch as the trouble node.
     - blocks a user
     - No circuit node causes it: the stop comes at the same breakpoint of the input source with
       and without the ECG, at codes 3 and 4, and moves to the code1 source when the code2 source
       is removed, while the sparse solver runs the same deck through. Long transients use
       `.options sparse`, which the README's integration notes state (design note Long transients
       stop under KLU).
     - `make long-transient` on commit fdafded at tt (sparse solver): the whole 0.6 s in 1,801 s,
       code 4, 50 Hz passed at -0.013 dB and the 500 Hz artefact 29.3 dB below it. The same deck
       under KLU (bench long_transient_options) had not finished after its 120 minutes.
   * - 4-G
     - The noise figure comes from .noise without mismatch, so the bias noise that matched devices
       cancel is not counted, and nothing said so.
     - unstated condition
     - The README and the datasheet state that the noise figure is nominal.
     - The noise row of the CI run (nominal, at tt, ss and ff).

Fifth review
------------

A review of the landed enable edge and logic pins, made on copies of the CI decks rerun with every
node saved. Cases 5-1 to 5-3, 5-7 and 5-9 are built here. The preamplifier's cases (5-4 to 5-6 and
5-8) wait for the preamplifier, which signoff/pending lists. Figures of ladder and edge benches
come from the drawn OTA as extracted with its fingers merged, the bias block and the capacitor
banks as schematics; the threshold bench runs the bias block's schematic alone.

.. list-table::
   :header-rows: 1
   :widths: 8 22 10 30 30

   * - Case
     - Failing case
     - Severity
     - Fix built
     - Run that covers it
   * - 5-1
     - The edge bench took its figure from eight listed nodes. With every node saved, the output
       stage's diode nodes went 0.64 V to 0.86 V below vss and 0.45 V to 0.69 V above vdd when en
       rose, from 33.5 fF and 36.0 fF of en and enb tracks in the drawn OTA, and the CMFB clamp
       drains and the bias block's mirror outputs reached 0.30 V to 0.41 V past a rail when en
       fell. The earlier trigger's inner nodes went volts past the rails on a 10 ns edge.
     - breaks a row
     - The edge bench saves every node, and benches/edge.py takes the worst net of the OTA and the
       bias block and prints it. The diode nodes run on short tracks beside the supply tracks, the
       cascode bias tracks lie apart, the CMFB clamp drains and the bias block's mirror outputs
       have holds, and the trigger was drawn again with short channels behind a 1 Mohm and 0.5 pF
       input filter (design notes Enable excursion and Reference switch and the bias block's nets
       on an en edge).
     - Bench edge (`signoff sim signoff/cenota.toml edge --corner tt,ss,ff` on commit 54f5c20,
       codes 3 and 7, 10 ns and 10 us, both edges in each run): 157.1 mV to 193.1 mV against
       300 mV, the worst net the array midpoint at every point; every net of the bias block stays
       within 58 mV of the rails. The figures of the CI run are in the README.
   * - 5-2
     - With en low a 2/1 um NMOS shunted iref to vss, so the SoC's 1 uA kept flowing: 1,033 nA
       (3.41 uW) from iref's supply against 11.2 nA from vdd at tt, while the documents said en
       low cuts the reference.
     - breaks a row
     - A series switch (MSW, gate en_out) opens the reference path and a hold keeps the reference
       diodes off. idd_off counts vdd, iref's supply and the driven logic pins together.
     - Bench power (`signoff sim signoff/cenota.toml power --corner tt,ss,ff` on commit dfb9457):
       idd_off 12.1 nA (tt), 10.9 nA (ss) and 17.1 nA (ff) against 100 nA, of which iref's supply
       gives 33 pA to 41 pA.
   * - 5-3
     - The code pins drove the array switches directly, whose sources sit near 0.86 V, so a code
       pin at 1.2 V gave code 0's Gm for codes 0 to 3 and at 1.5 V stepped Gm by 2% to 4% instead
       of 13% to 40%. en at 1.2 V never enabled the filter. No pin had a pull-down.
     - breaks a row
     - Every logic pin is squared once in the bias block, en by the Schmitt trigger and each code
       pin by an inverter pair held low while en is low, and has a weak pull-down. The README and
       the datasheet give the thresholds and say that a 1.2 V core drives the pins through level
       shifters (design note Logic pins).
     - Bench thresholds (`signoff sim signoff/cenota.toml thresholds --corner tt,ss,ff` on commit
       54f5c20): highest rising threshold 2.03 V (en, ff) against at most 2.2 V, lowest falling
       threshold 1.34 V (en, ss) against at least 1.1 V, largest pull-down 17.1 nA (en, ff)
       against 20 nA, squared outputs below 1 uV with every pin open. The sweep bench gives the
       same code table as before (166.96 Hz to 370.92 Hz at tt).
   * - 5-7
     - With the reference path open, the fixtures' ideal 1 uA with 100 Mohm in parallel would
       drive the iref pin about 100 V high, and code pins held high by the SoC would sink their
       pull-down currents into a disabled filter without being counted.
     - breaks a row
     - Every fixture feeds iref from a cascoded sg13_hv_pmos copy on the reference's own supply,
       whose diodes take the ideal 1 uA from a separate source. The code pins' pull-downs are
       copies of the reference, off while en is low, and the power bench counts the pins'
       currents. The project row iref_off holds the open pin inside the rails.
     - Bench power on commit dfb9457: the pins sink 27 pA to 33 pA with en low and codes at vdd,
       and the open iref pin sits at the reference supply, at most 5.0 mV above vdd at the troughs
       of the supply ripple, against 300 mV.
   * - 5-9
     - The trimmed ladder at ss with en falling over one plain ramp stopped with "timestep too
       small, trouble with node vdd" 0.3 us into a 1 us ramp and 2 us into a 10 us ramp, so the
       enable and power benches gave each edge as 21 steps.
     - breaks a user's bench
     - The cause was the earlier trigger's node stackp, which floated while en was high and was
       pulled below vss by the gates of two 3/20 um devices, then lifted 1.5 V in 0.3 us once they
       conducted. The redrawn trigger has 44 times less gate charge on that node, a capacitor on
       it and an input filter, and the enable and power benches drive en with one plain ramp
       (design note Plain en ramp at ss).
     - Bench enable at ss on commit 54f5c20 with one 10 us ramp an edge: settle_ms 0.170. Scratch
       copies of that deck at ss with 1 us and 10 us falls, 10 ns falls and 1 us rises, each
       started at 1.0, 2.3, 2.9 and 3.7 ms, all run through; the earlier trigger had stopped on
       every 1 us fall of that set. The CI run drives both benches with one plain ramp at tt, ss
       and ff.
