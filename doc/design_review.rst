Design review
=============

The plan was reviewed by reading before any circuit was drawn, and a second review
of the plan and the specification followed (R1 to R8). S1 and S2 were found later, in
simulation. V1 to V8 come from a review of the first whole circuit on transistors, by
reading its netlists, benches and a 100 kOhm waveform. W1 to W3 come from a review of
the landed design with its run folders, before the rest of the macro was drawn. M1 to M9
come from two reviews of the four-channel plan, felt4, the second with short
operating-point and AC decks on the kit's models. X1 to X3 come from a review of the
drawn macro felt, Y1 from a review of its datasheet. Each case below held for the
design as it stood. The table gives the failing case, its severity, the fix, and the test or run
that covers it. Where that test is not built yet, the case stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Two release phases at 100 kOhm over 32 ramps give half-clock steps, up to
       1.0% of reading after the trim.
     - Binding row missed
     - Eight start phases: the rising or the falling clock edge, then 0 to 3 taps of
       about 2.5 ns in ``felt_rst``, stepped every ramp.
     - ``tests/ctrl`` checks the release edge and tap of each of eight ramps;
       ``rst_delay`` block bench prints the taps; the ``logic`` bench checks the edge
       and tap of every ramp; ``trimmed_error`` (the ``model`` bench's ``err_pct``, in
       0.1% steps from 100 to 300 kOhm).
   * - R2
     - The reset switch's pedestal (I times Ron) and the comparator delay drift by
       0.5% to 0.9% of a 100 kOhm reading over temperature and supply.
     - Binding row missed
     - The ramp is timed between two ladder taps (VSTART, VSTOP) by one comparator
       whose reference ``felt_refsel`` switches, so pedestal, release instant, lag,
       offset and delay cancel to first order.
     - ``supply`` and ``ripple`` rows. ``make halfswitch``: the switch's two devices at
       half width move the 1 MOhm ramp at tt from 10.012 to 10.013 us at 1.62 V and
       from 10.013 to 10.012 us at 1.98 V, 0.01% against 0.1%.
   * - R3
     - A model bench that simulates blocks only at the corner's own temperature and
       supply cannot show a trim held over temperature and supply.
     - Row unmeasurable
     - At each process the model bench simulates its blocks at 27 C and 1.8 V and at
       the four temperature and supply extremes.
     - ``model`` bench: ``trimmed_error`` and ``model_agreement`` at every corner.
   * - R4
     - The loops lay wholly inside cells, so no probe could break them, and with the
       switch open the operating point put OUT at a rail.
     - Row unmeasurable
     - ``felt_core`` and ``felt_buf`` keep INN as a port, joined one level up. The
       stability bench sets OUT by a DC servo current into SNS_IN across 1 GOhm.
     - ``stability`` bench: ``integrator_pm``, ``buffer_pm``,
       ``integrator_reset_pm``.
   * - R5
     - A 20 MHz OTA with 55 degrees needed about 68 uA against 50 uA booked.
     - Budget
     - With R2 the lag cancels in the timing, so a unity GBW near 10 MHz was booked at
       45 uA. Simulation later showed that the lag still costs the sensor voltage (see
       ``doc/failures.md``), so the OTA now reaches about 20 MHz at 62 uA; the whole
       circuit draws 91 uA at tt.
     - ``stability`` bench, ``span.idd_ua``, ``ota_ramp`` block bench.
   * - R6
     - The buffer's lvt pair at 0.2 V leaves saturation at ff_hot.
     - Binding row at risk
     - A standard-Vt pfet_01v8 pair.
     - ``make opcheck`` (``ota_op``, ``buf_loop``, ``cmp_op``) prints each signal-path
       device's saturation margin at
       ss_cold and ff_hot; ``supply`` row.
   * - R7
     - At 20 MOhm the buffer's output stage carried 25 nA, so its pole fell 200:1.
     - Binding row missed
     - Class A with at least 5 uA standing current.
     - ``buffer_pm`` at 100 kOhm and 20 MOhm.
   * - R8
     - A shorted sensor read as 25 to 70 kOhm.
     - Wrong reading
     - ``err_short`` below 32 clocks, when the comparator is still high 32 clocks after
       the start crossing (OUT already past VSTOP, seen at ff_hot), or when the
       integrator cannot be reset; ``err_open`` with no start crossing, or a window,
       within 2^16 clocks.
     - ``tests/ctrl``; ``make sensorfault`` (``sensorfault`` bench at ss_cold and
       ff_hot, about 90 minutes a corner on the extracted core, outside CI).
   * - S1
     - A comparator output still high from the last stop crossing outlasts the
       16-clock reset, so the next ramp starts at once and reads about 10% long at
       100 kOhm.
     - Wrong reading within the rows' limits
     - The controller holds the reset for at least 16 clocks and until the
       synchronised comparator reads low; a reset that never sees it low ends the
       reading with ``err_short`` after 256 clocks.
     - ``tests/ctrl`` (slow comparator recovery, comparator stuck high);
       ``release_after_recovery`` row (``release`` bench, 100 kOhm over eight ramps, at every corner).
   * - S2
     - Found in simulation, not by the review: the comparator's input capacitance
       couples OUT through REF, ``felt_refsel`` and the VSTART tap along the ladder
       into VG, the OTA's other input. With 10 kOhm units and a 20 MHz OTA that loop
       reached a gain of 1.1, and the integrator was conditionally stable with OUT
       between about 0.72 V and 0.82 V.
     - Stability at risk
     - Ladder units of 2.5 kOhm (20 uA from the reference), a fourth of the coupling.
     - ``stability`` bench (``integrator_pm`` at OUT = 0.75 V);
       ``doc/failures.md``.
   * - V1
     - The saturation-margin benches ran on an ideal 1 uA bias, while ``felt_bias``
       gives 0.75 uA at ss_cold and 1.55 uA at ff_hot, and no bench ran ff at 1.62 V.
     - Row at risk
     - The margin benches (``ota_op``, ``buf_loop``, ``cmp_op``) and the OTA's gain and
       loop benches are biased by ``felt_bias``. The smallest margins over nine
       corners are 36 mV (OTA M6, ss with low passives at 105 C), 48 mV (buffer,
       ff_hot) and 61 mV (comparator); every device stays saturated.
     - ``make opcheck`` and ``make crossings`` (the ``block_*_saturation`` rows of
       ``corners/crossings.toml``).
   * - V2
     - The start-up chain's pfet_01v8 at W = 0.42, L = 20 sits in a model bin with a
       negative Pclm at ss and -40 C; signoff runs with the model check off.
     - Non-physical simulation
     - Six devices of L = 10 in series.
     - ``make opcheck`` reruns the ``modelcheck`` bench with ngspice's check on at
       nine corners and fails on a Fatal line.
   * - V3
     - The 100 kOhm reading used four ramps, so four of the eight release phases,
       and its count of exactly 200 hid an analog window 1.0% long.
     - Wrong evidence
     - ``span`` and ``release`` read 100 kOhm over eight ramps and print the analog
       windows from the comparator's edges beside the count. The release taps are 2.3 to 3.3 ns over
       nine corners, and the widest phase gap stays at or under 3.7 ns against R1's
       4 ns.
     - ``release_phases`` row (``release`` bench, count against the analog windows, 0.4%,
       every corner);
       ``block_release_phase_gap`` in ``make crossings``.
   * - V4
     - Moving the ripple's phase moves both crossings together, so their errors
       cancel. A ripple 0.5% off 10 MHz puts them half a period apart.
     - Row at risk
     - None needed: the detuned ripple shifts the 1 MOhm ramp by 0.07% at tt.
     - ``ripple_detuned`` row and its stretch row (``detuned`` bench, 9.95 and
       10.05 MHz, four phases each, every corner).
   * - V5
     - The integrator lag's time offset, 1/(2 pi GBW), drifts with temperature and
       supply inside one process, straight into the 100 kOhm trimmed error.
     - Budget
     - None needed: within each process the offset moves by at most 1.6 ns (ss),
       under the 2 ns (0.2% of 100 kOhm) that the budget allows.
     - ``ota_ramp`` block bench (``lag_100k_ns``) at 27 C / 1.8 V and the four
       extremes of each process; README.
   * - V6
     - ``felt_refsel``'s pfets had their wells on VDDA, so with VREF up first the
       ladder fed VDDA through their junctions.
     - Start-up at risk
     - The wells are on VSTOP, the highest tap, above every p+ they hold.
     - ``reference_first`` row (``startup`` bench, VDDA from a source that cannot sink
       current, held at 0 V for 20 us under a live reference).
   * - V7
     - Six mismatch samples could not show where the 1 MOhm rows fall; the ripple
       run already reached 0.108% against the 0.1% stretch.
     - Evidence
     - Thirty fixed-seed samples at tt.
     - ``make mismatch``; README.
   * - V8
     - Since the ladder change VREF carries 20 uA (62.5 kOhm), and the bench's 1 kOhm
       source drops 20 mV.
     - Datasheet
     - The ratio cancels the drop; the datasheet states the load.
     - ``convert`` prints ``iref_ua``.
   * - W1
     - Magic's sky130A rules put the MIM plane outside metal3 to metal4, so in
       extraction the top plate shields nothing: metal4 over each unit's bottom plate
       adds 27.8 fF between the plates, 0.44 pF over Cint's 16 units (4.4%), and the
       same on every MIM capacitor of the drawn parts. Silicon has no such field.
     - Figures overstated
     - None in the layout, since no row fails; the extraction stays as signoff makes
       it. Every extracted figure that depends on Cint is stated beside its physical
       estimate.
     - ``make mimcheck`` (one bare kit unit extracted, plate-to-plate capacitance
       beyond the device's); README and datasheet.
   * - W2
     - The release taps at ff with low passives, -40 C and 1.62 V were 1.84 ns on the
       schematic, so the gap from the rising edge's last tap to the falling edge's
       first was 4.48 ns against R1's 4 ns; the crossings never ran that corner.
     - Budget
     - The model's block decks now take the drawn switch cell, whose tap wiring makes
       every tap about a quarter longer than on the schematic, and the taps' delay
       resistors are resized on that extraction, 20 um instead of 24 um. The widest gap
       is 3.64 ns at ff with low passives, -40 C, 1.62 V and 3.58 ns at ss with high
       passives, 105 C, 1.62 V (``rst_delay`` on the extracted cell).
     - ``release_phase_gap`` row (the ``model`` bench's widest gap over the five
       conditions it simulates, every corner); ``ff_lowrc_cold`` and ``tt_lowrc_cold``
       in ``make crossings``.
   * - W3
     - The stability bench's seven rigs shared one VREF behind the bench's 1 kOhm, so
       VREF sagged to 1.124 V and every loop ran about 60 mV below its operating
       point; the leakage bench's two rigs likewise.
     - Row measured off its point
     - Each rig has its own reference source and 1 kOhm. A lone ladder on its own
       source gives the taps, and the bench fails when a rig's VG or SNS_DRV is more
       than 5 mV off them.
     - ``integrator_pm``, ``buffer_pm``, ``integrator_reset_pm`` and ``leakage`` rows;
       ``tests/measure.test`` (a rig 6 mV off fails).
   * - M1
     - felt_buf with four cables on SNS_DRV (40 pF, four 20 MOhm sensors) falls to
       about 52 deg.
     - Row missed
     - A second 45 x 45 um Miller unit, 8 pF in all.
     - ``buffer4_pm`` row (``stability4``); felt's ``buffer_pm`` row at 10 pF.
   * - M2
     - A sensor shorted while parked ties VPK to SNS_DRV; the other channels read
       wrong until its own reading flags it.
     - Wrong reading, unflagged
     - felt_park's source current limited to 16 to 40 uA; ``felt_scan`` keeps a scan's
       results until the set is complete, masks a channel that ends with err_short and
       repeats the scan without it once VPK has recovered.
     - ``parked_short`` and ``parked_short_flags`` rows; ``park_limit`` row; the
       ``logic`` bench's scan checks.
   * - M3
     - Crosstalk of 0.038 to 0.048% from the buffer's 15 Ohm closed-loop output
       resistance against a 0.05% row; metal shared by the sensor currents inside the
       loop would not show in a capacitance-only extraction.
     - Row without margin
     - The buffer's mirror is cascoded: 2.0 to 3.8 Ohm. felt's INN joins SNS_DRV at the
       pin on its own line; felt4 brings it out (M8).
     - ``crosstalk`` row.
   * - M4
     - Single off gates on SNS_IN leak 63 to 210 pA at 105 C against 30 pA booked, and
       a masked channel with a shorted sensor puts 0.5 V across one.
     - Budget
     - T-switch ON paths whose middle node is tied to VPK while open, and cancelling
       pfet junctions.
     - ``leakage4`` row (three parked, three masked and shorted); ``mux_leakage`` row.
   * - M5
     - Two 30 um gates in series give 263 Ohm at ss, 105 C, 1.62 V and 145 Ohm of
       drift within the process.
     - Row missed
     - 88 um gates (55 um still gave 236 Ohm, see the failure notes).
     - ``mux_ron`` row at every corner, ``mux_ron_drift`` row (``model4``'s five
       conditions), ``make crossings``.
   * - M6
     - The selected path's own middle node and SNSk sit on the summing node while it
       is read; their junctions were not booked.
     - Budget
     - Every node joined to the summing node during a reading, and every open gate's
       SNS_IN side, has its own cancelling pfet_01v8; the model takes the mux's
       leakage with a channel selected.
     - ``mux_leakage`` row (channel 0 selected, and every channel open), ``leakage4``
       row, ``trimmed_error4`` row.
   * - M7
     - The cancellation is set by the drawn drain edge, which LVS does not compare; a
       drain on a shared strip loses most of its edge.
     - Row would pass on a wrong layout
     - Each canceller is two fingers with its drain on the two outer strips, the edge
       away from the gate sized with the area; the schematic holds the junctions as
       they will be drawn.
     - ``mux_leakage`` on the extracted cell (``felt.toml``), ``mux_leakage_drawn``
       (``felt_mux.toml``), ``leakage4`` on the drawn parts; the extracted junction
       areas and edges of every canceller compared with the schematic's, node by node
       (equal); fault ``mux_canceller`` (the drains' vias left out of the drawing).
   * - M8
     - The sensors' drive ends meet beyond the pin, so pad, bond wire and board line
       carry the neighbours' current outside the buffer's loop (0.003% an Ohm).
     - Row missed in the field
     - felt4 brings felt_buf's INN out as SNS_SENSE, joined at the sensors' common
       node; felt keeps INN joined at its SNS_DRV pin.
     - ``crosstalk`` and ``crosstalk_masked`` rows with 100 Ohm in the drive line and
       none in the sense line.
   * - M9
     - The closed path's gates, driven to VDDA, couple the supply ripple into the
       integral (0.15% at 55 um).
     - Stretch row missed
     - The ON and PARK drivers take their supply through a 49.6 kOhm, 10 pF filter
       (0.5 us); they draw no DC.
     - ``ripple4`` and ``detuned4`` rows, four phases each.
   * - X1
     - Read into OpenROAD with the kit's technology LEF, felt's LEF gave VDDA and VSS as
       signal inputs and CMP as an input, its pins as whole wires (RST's 70 um long),
       its origin at (-1.5, 0), and VDDA's pin as a met3 stub: an integrator's power
       grid could not connect the supplies, and the net from CMP had no driver.
     - Macro not placeable
     - Every pin of the top cell has its class and use in the macro script; both supply
       pins are their met4 rings, the VSS ring's outer edge is the boundary, from
       (0, 0), on the placement grid; the LEF is written with ``-pinonly``, so that
       each signal pin is its 1 um shape at the edge. felt4's macro the same.
     - ``tests/lef.test`` (``scripts/lefcheck.tcl``): both macros' LEFs read into
       OpenROAD against the README's pin tables, and the case of a pin's use removed.
   * - X2
     - ``ladder_ratio`` reads 0.00 ppm at every corner: the extraction is capacitance
       only and the units alike, so the row guards nothing that LVS does not.
     - Row that cannot move
     - The row stays for the nominal ratio; a second row takes the same figure over
       signoff's mismatch samples of the drawn ladder.
     - ``ladder_ratio_mismatch`` row, 30 samples at tt, 0.6%.
   * - X3
     - The mismatch rows' 30 samples, the shorted and open sensor and the half-width
       switch were last run with the bias, ladder and buffer as schematics.
     - Figures not of the drawn macro
     - Rerun on the drawn macro; ``make halfswitch`` now draws the half-width switch
       into a copy of the macro.
     - ``make mismatch``, ``make sensorfault``, ``make halfswitch``; README.
   * - Y1
     - The datasheet gave no least SNS_IN capacitance, without which the integrator
       oscillates, nor the ramp count of its 0.5%.
     - Datasheet wrong
     - SNS_IN at least 10 pF; 0.5% in readings of 32 ramps.
     - ``integrator_pm`` (10 pF); ``trimmed_error`` (32 ramps).
