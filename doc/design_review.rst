Design review findings
======================

The plan was reviewed before any circuit was drawn, and a second reading of the plan added three cases.
Each row gives the failing case, its severity, what was done about it and the run that covers it.
Runs named here are benches of ``signoff/ibadex.toml`` unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The filters were released before VGP and VGN settled, and the start-up bench took its final value from its own end, so a 13 % low output read as settled.
     - high
     - PGOOD rises at 60 us, the shorted lines settle within 40 us of VDDA reaching 4.5 V, the final value is an operating point of the same deck with PGOOD high, and the bench fails when the output at 205 us is outside the 1 % band.
     - ``startup`` at every corner (``settle_us``, ``check_in_band``)
   * - 2
     - PGOOD at VDDD levels could not turn the filter shorts off at fast_hot, and a rail-to-rail gate would have put 5.5 V across the short's gate and bulk.
     - high
     - Each short has its own n-well on its replica-side terminal; its gate is driven by a split-rail stage between VSSA and VONN or VDDA.
     - ``startup`` (``settle_us``, ``vgb_max_v``) at slow_cold and fast_hot
   * - 3
     - A 400 us start-up run with the clock running cost about 14 minutes, and CI did not fit on two cores.
     - high on 2 cores
     - The clock stops once +16 is registered and restarts for a 16-clock burst at 210 us; each bench sets ``minutes``; the planted faults, not built yet, are to be aimed at the short benches.
     - the CPU time of each bench, recorded in the README
   * - 4
     - ngspice drops res_xhigh_po's temperature coefficient, so at -40 C the degeneration drop is 18 % larger on silicon than in any bench.
     - medium
     - V_RD is 0.85 V at 27 C, sized for 1.04 V at slow_cold; an own operating-point run lengthens R_deg by the kit's coefficient and lists the V_DS margin of every cell device.
     - ``headroom`` at slow_cold (``make headroom``)
   * - 5
     - At code +16 the positive pointer does not move, so no switch edge happened at full supply.
     - medium
     - A 16-clock burst alternating +16 and -16 closes the start-up run; ``vgb_max_v`` covers the whole run.
     - ``startup`` at fast_hot
   * - 6
     - Only one loop of bias_gen had a stability figure.
     - medium
     - Every amplifier loop of bias_gen is broken with its real load; ``bias_pm_deg`` is the smallest margin.
     - ``stability`` at every corner
   * - 7
     - res_xhigh_po makes no thermal noise in ``.noise``, so a model fed by it would be 0.7 dB optimistic.
     - medium
     - The model adds 4kT/R where a lone kit resistor reads less than half of it.
     - the model bench, not built yet (pending)
   * - 8
     - A fully-on nfet_g5v0d10v5 in triode reads negative or undefined noise, which would lower the noise figure unseen.
     - medium
     - The noise bench fails on any negative or non-finite contribution and prints its five largest. The case did occur (177 devices at tt), and every NMOS that is on at DC was lengthened until its noise reads finite at every corner.
     - ``noise`` at every corner; ``tests/test_noise_report.py``
   * - 9
     - With no DC path at the virtual grounds except R_fb, both TIA outputs can latch at VDDA with the input pair off, and the start-up bench hides it because +16 frees the pair.
     - high
     - A start-up device in the TIA restores the first stage when both inputs are near VDDA.
     - ``latch`` at every corner (code 0, outputs started at VDDA)
   * - 10
     - A rise/fall delay difference of the select lines changes every switching cell's on-time, and the number of switching cells is nonlinear in the code; 38 ps already gives -90 dB of HD3.
     - medium
     - Each switch driver holds its gates in a latch that follows the decode only while CLK is low, so the switches move on the falling clock edge, half a period after the selector's own edges, and the selector's rise/fall difference no longer reaches them.
     - not simulated yet: its effect on THD+N needs the model, and the driver's remaining edge timing stands in the pending list for it
   * - 11
     - PGOOD raised like an ordinary power-good about 10 us into the ramp releases the filters long before VGP and VGN settle, and they then settle through the filter RC for milliseconds.
     - high
     - bias_gen releases the filters in two steps after PGOOD rises: its settling amplifiers run on for 8 to 14 us and the shorts open 16 to 28 us after PGOOD, so PGOOD may rise as soon as VDDA is up. The port table says so.
     - ``startup_early_pgood`` (PGOOD at 10 us, slow_cold) and ``startup`` (PGOOD at 60 us)
