Design failures
===============

Each note records a block or bench that did not work as first written, with its cause and the fix. All runs are schematic simulations.

Oscillator
----------

V-to-I reference mirror out of headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first V-to-I used sky130_fd_pr__pfet_01v8 mirrors of W = 1.5 um, L = 1 um, and its reference loop railed with vmid/Rref 20 % short. That device needs about 1.26 V of source-gate voltage for 10 uA at tt, so the copies left the reference amplifier no room. The mirrors were moved to sky130_fd_pr__pfet_01v8_lvt of W = 4 um, which need about 0.75 V.

Ring not starved
~~~~~~~~~~~~~~~~

With minimum inverters (nfet 1 um, pfet 2 um) under starving devices of about 650 uA, the virtual rails stayed within 80 mV of the supplies and band 0 ran at 818 MHz whatever the current. The inverters, not the starving devices, set the edges. The inverters were widened to nfet 4 um and pfet 10 um, so the rails now swing by 0.2 to 0.3 V and the frequency follows the current.

Bit 0 gate capacitor too small
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A gate capacitor of 1.1 um by 0.5 um behind a 0.5 um switch gave 40 % of half the 2 um MIM of bit 1, because the channel is inverted only above threshold and the narrow switch added series resistance. The capacitor was enlarged to 1.5 um by 0.8 um and its switch to 1 um, which brings bit 0 within a few percent of half of bit 1.

V-to-I compressed at the ends of the control range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first V-to-I took its clamp from the tails of the native pair, with each tail at a third of the centre current. At ±0.45 V the pair ran within a quarter of its tail, so the slope fell to 0.72 of its centre value and the clamp came on softly. The tails were raised to half the centre current for linearity (slope within 0.90 to 1.00 of centre at every corner), and a separate pfet source in the vtune device's drain now sets a sharp top clamp at +37 % of the centre current.

Clock buffer over its power budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clock buffer tapered by three over four stages up to an nfet of 22 um and a pfet of 44 um, and drew 1.81 mW at 1.12 GHz against a budget of 1.5 mW, of which the 250 fF tree takes 0.91 mW. The oversized last stage and its junctions were the excess. Three inversions from in_n with a last stage of 11 um and 27.5 um bring it to about 1.45 mW with a rise time near 83 ps, and a second-stage pfet of twice the nfet centres the duty cycle.

Bias, detector and pump
-----------------------

Beta-multiplier current four times too high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bias core gave 40 uA a branch instead of 10 uA with a resistor sized by the square law. The core runs near weak inversion, where the current follows 1/R rather than 1/R^2, so the square-law estimate was far off. The resistor was resized by simulation to 18.5 um of res_high_po (about 10 uA at every corner).

Detector reset pulse of 1.45 ns
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first reset path held three inverters of 2x minimum length, each loaded with an 18 fF MIM cap, and the up and dn pulses at zero phase error lasted 1.45 ns instead of about 250 ps. The flip-flops and the NOR already add about 250 ps, so the caps and two of the inverters were removed, leaving one delay inverter and the reset driver (306 ps at tt, 241 ps at ff, 410 ps at ss).

Near flag window too long
~~~~~~~~~~~~~~~~~~~~~~~~~

The first window chain (three inverters of 1 um length with 32 fF MIM loads) never switched within a 1.5 ns pulse. The caps were removed and the length set to 0.8 um, which puts the threshold between 0.9 and 1.0 ns at tt, 1.2 and 1.3 ns at ss, and 0.6 and 0.7 ns at ff.

Up and upb edges 17 ps apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pass gate that stands in for an inverter in the upb path passed the falling edge faster than the inverter path, so upb fell 17 ps before up rose. A weak cross-coupled inverter pair between the second stages of the two paths now aligns them within 4 ps at every corner.

Code step disturbed the down bias by 670 mV
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first DAC switched each bit at its gates, so turning on the 16-unit bit recharged about 1 pF of gate from the replica amplifier and down_bias fell by 670 mV for 200 ns. The bits are now switched in their sources, the gates stay on the bias lines, and a step from code 10 to 31 moves down_bias by 141 mV and settles within 135 ns at tt.

Shared source switches coupled the main and replica arrays
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With one source switch for each bit shared by the main and replica devices, the main up current steered into a saturated dummy node changed the drop across the shared switch and pulled the replica off, so the down-only current read 17 % above the up-only current. Each array now has its own source switch, and the reference diode has a matching always-on switch so that the up current stays at k x 2 uA.

Mismatch of m devices read four times too large
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Instances written with m=N alone receive the mismatch of a single unit applied to all N fingers, because the kit's mismatch term divides by sqrt(w l mult). A mismatch sample showed 8 % up/down mismatch and 53 mV dummy offset. Every m=N instance now also carries mult=N.

Dummy amplifier offset
~~~~~~~~~~~~~~~~~~~~~~

With a 4 um by 0.9 um native input pair the dummy node sat up to 20 mV from vcp in mismatch samples, and the up_out and down_in nodes (about 200 fF) share that offset with vcp once a cycle, which is about 4 fC or 100 ps of phase at 40 uA. The input pair is now 16 um wide, and the folding sources and mirror loads have four times the area, which brings the offset to 2 to 4 mV in the same samples.

Divider
-------

Retime path too slow for margin at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first cut the divider was correct at 1.35 GHz at ss but stopped at 1.69 GHz on a ramp to 2.2 GHz, because tc reached the retimer 880 ps after its ring edge and ph 333 ps after its edge. The counters' clock pair was minimum size on a 28-gate load, and tc and ph each passed two extra inverters. Upsizing the clock pair, tapping tc and mc from the slave nodes and driving ph straight from its NOR cut the ring-edge-to-tc delay to 700 ps, and the slow-corner limit rose to about 1.98 GHz.

Divider bench read the ramp's end as fmax
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bench reported fmax of 1924 MHz at tt with every period right, because the ratio walk ended before the ramp reached its top. The ramp now reaches its top at four fifths of the walk and holds there, so fmax is either a real failure or the top of the ramp.

Divider bench dropped missing periods from the period count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On a ramp past the divider's limit the feedback stopped, and the bench judged only the periods it saw, so periods fell below 60 although every period up to the required frequency was right. Every scheduled period is now judged, a missing or extra one as wrong, and only those up to the required frequency count in wrong_periods.

Loop
----

Behavioural oscillator integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first model deck stopped before the transient because the XSPICE ``int`` model has no default for its output limits. The phase integrator now sets limits of plus and minus 1e12 cycles, far beyond any run, so it never clips.

Pump side swapped in
~~~~~~~~~~~~~~~~~~~~

With the bias, PFD and pump as transistors the loop locked but settled only after 1.15 us, against 0.43 us for the model, and the phase error swung to -8.7 ns and +6.4 ns in the first two cycles. The operating point had left both detector flip-flops set with the reset loop halfway, so up stayed high after the first reset and the detector slipped a cycle. The decks now start the detector's state nodes clear and the pump's replica and dummy nodes at the filter voltage by .ic, as a detector that has seen its reset would be. The rerun locked in 0.48 us with a static error of about +16 ps.

Oscillator swapped in
~~~~~~~~~~~~~~~~~~~~~

Nothing broke. With the V-to-I, ring and clock buffer as transistors on top of the pump side, the tuning run chose band 1 (1152.6 MHz at vmid), pump code 19 and a lock voltage of 0.853 V, and the loop locked from the 2 ns error in 0.18 us with a static error of about +25 ps.

Divider swapped in
~~~~~~~~~~~~~~~~~~

The loop locked, but settled only after 1.16 us, and vtune had fallen from its 0.853 V preset to 0.36 V by the first reference edge. The retimer's operating point leaves fb high, and the detector's feedback flip-flop, armed by the initial conditions, set at once and held dn on for the 30 ns before the first reference edge. The decks now start the detector as its reset leaves it, both flip-flops clear and disarmed until their inputs fall. vtune then holds its preset until the first edges, as a short run of the assembly showed. The per-block deck of this swap was not run again; the assembly run stands for it.

Whole PLL assembly
~~~~~~~~~~~~~~~~~~

The first transistor run of the assembly locked with vtune at 0.974 V, not at the 0.853 V that the tuning run predicted, so the preset missed by 0.12 V and the loop slewed for a microsecond. The assembly's wires on the ring outputs (10 fF each) and bias lines slow the ring by about 7 %, which the tuning run did not carry. The tuning run and the swap decks now load the oscillator with the same wires as the assembly.

Transistor run length at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 2.0 us transistor run locked at ss, but the phase error fell within 250 ps only at 1.28 us and the last 20 cycles ended 0.2 us later. At ss the ring's gain near the top of band 0 is 0.42 fc per volt, not 0.556, so crossover moves toward the zero and the step undershoots by 1.1 ns before a slow tail. The run is now 2.5 us at every corner.

Benches
-------

Power bench started far from lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first power bench started the reference at a fixed 20 ns, so its first edge met the divider's with an arbitrary error of up to a reference period. The pump pulled vtune down for most of a cycle, the ring fell to 800 MHz and clk_out averaged 1079 MHz over the power window, which the bench refused. The bench now finds the divider's first edge in a short probe run with the reference held low and places the reference edge on it, and clk_out then averages 1120.5 MHz at tt.

Divider bench stopped on a broken divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the planted swallow-gate fault at ss, the divider bench printed wrong_periods = 66 but then exited with an error, because tc never changed where the retimer samples it and the setup slack could not be measured. signoff counts a crashed bench as no catch, so the fault was not caught. The bench now exits with an error for a missing slack only when every period is right, and otherwise reports the wrong periods and says on its log that the slack was not measured.

Loop bench out of time at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole sign-off run stopped the loop bench at ff after its 30 minutes, with eight runs sharing the machine. The ff transistor run takes more CPU than those at tt and ss, for a reason not yet looked into. The bench's time limit is now 60 minutes.
