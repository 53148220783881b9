Design failures
===============

Each note records a block or bench that did not work as first written, with its cause and the fix. Runs are schematic simulations unless a note says otherwise.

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

Band 0 too slow at ss and band 15 too fast at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band window of 0.85 to 1.09 times a band's centre covers every ratio at every corner only if band 0's centre at ss is at least 1028 MHz and band 15's at ff at most 659 MHz. With the ring's wire loads taken from a floorplan sketch instead of guesses (the table below), band 0's centre at ss measured 913 MHz. Raising the V-to-I's current by 15 % alone brought it to 1018 MHz but put band 15's centre at ff at 714 MHz, because the two limits ask for a ratio of 1.56 between the fastest and slowest band centres across the corners and the ring gave 1.43. The band capacitors are now 1.4 times their first size (MIM sides of 2.37, 3.41 and 4.9 um and a gate capacitor of 2.1 um by 0.8 um), and Rref and Rt are 59 um and 44.1 um long (27 % more current). The vco bench then gives band 0's centre at ss as 1066 MHz and band 15's at ff as 625.5 MHz, with a least window margin of 8.82, 3.74 and 5.33 % at tt, ss and ff (`signoff sim signoff/cindel.toml vco --corner C`).

=============================  ========  ===========================================================
Net (ring)                     Load      Floorplan estimate
=============================  ========  ===========================================================
ring_p1, ring_p2               5 fF      12 um met1 strap, 26 um met2 to the next stage, two neighbours
ring_n1, ring_n2               7 fF      12 um met1 strap, 39 um met2 to the next stage and the latch
out_p                          11 fF     12 um met1 strap, 65 um met2 back to stage 1
out_n                          9 fF      12 um met1 strap, 52 um met2 back to stage 1
starved rails                  1.5 fF    17 um li1 and met1 across a 16-finger starving row
switch nodes                   0.4 to    3 um li1, and the MIM's met3 bottom plate
                               1.3 fF
vbp, vbn                       14 fF     72 um li1 gate straps and 78 um met1 along the row
=============================  ========  ===========================================================

The sketch places the six half-stages p1, n1, p2, n2, p3 and n3 in one row at 13 um pitch with each band bank above its half-stage. Capacitance per um is area plus both fringes from the Magic tech file of sky130A (0.09 fF/um for li1 and met1, 0.08 fF/um for met2 at 0.2 um width) and 0.035 fF/um for each parallel neighbour 1 um away.

Tuning runs grew with the square of the copies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first nine-point measurement put each speed group of bands (36 to 54 copies) in one deck, and the fast group's deck had used 10 CPU-minutes before it was stopped. ngspice expands the kit's devices with a copy of their model cards each, and that expansion grows with the square of the device count, 1.3 s for one loaded oscillator, 17.4 s for four and 62.7 s for eight (rusage of scratch decks at tt). The measurement now runs each band in its own deck, with vtune stepping through the nine levels.

Ring frequency settles over several periods
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the ring starts or vtune steps, the frequency approaches its final value geometrically, about 0.7 of the remaining error a period, as the V-to-I's output nodes settle under the ring's kickback. The earlier benches averaged the last four periods of a 12 ns run, which read band 0 at tt 0.8 % high. Each level now drops its first three periods and extrapolates three blocks of two periods to their limit, which agrees within 0.3 % with the last periods of levels held four times longer at tt. A slower drift of about 0.2 % over the next 40 ns remains (band 0 at ss, a 60 ns single-level run), so figures of the tuning measurement hold to about 0.5 %.

Centre drift over temperature beyond the window's allowance at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band window allows a centre to drift by 6 % between calibration and use. Single-point runs of band 0 and band 15 at vmid, at −40 and 125 °C for each process at its corner's supply, gave these drifts from −40 to 125 °C.

=======  ======================  ======================
Process  Band 0                  Band 15
=======  ======================  ======================
tt       1334.0 to 1292.4 MHz,   451.8 to 435.6 MHz,
         −3.1 %                  −3.6 %
ss       1070.4 to 1059.1 MHz,   341.5 to 335.3 MHz,
         −1.1 %                  −1.8 %
ff       1738.4 to 1580.6 MHz,   625.5 to 578.5 MHz,
         −9.1 %                  −7.5 %
=======  ======================  ======================

At the ff process the drift exceeds the 6 % that the window allows, so a ratio calibrated cold near the top of a band's window could lie out of reach hot. The window's top was narrowed from 1.09 to 1.06 of the measured centre in the control logic, the model and the benches. The bottom stays at 0.85, because a centre only rises when the tile cools and a band reaches 24 to 32 % below its centre. With the narrower window the least window margin at ss falls from 3.74 to about 0.9 % (N = 28 in band 0), computed from the same run's centres.

Cheaper tuning decks moved the curves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To cut the tuning measurement's cost, the time step and the hold of each level were coarsened and each band was compared with the last CI run's curves. At tt, 40 steps a period at the fastest level moved the top of band 2 by −0.17 %, and holds of nine periods moved band 4 by up to −0.12 %, against the 0.15 % allowed. Band 0, sized from a guess and not from a measured band, moved by up to 0.2 % with ten-period holds and a coarser step, and kvdd moved by 8 % when its one-level supply decks took the curves' sizing. Device bypass (.option bypass=1) moved band 5 by up to 2 %. The measurement now steps the fastest level 45 times a period, holds a band sized from its neighbour for ten periods and a guessed band for eleven, keeps the old sizing for the supply and clamp decks, and solves with KLU, which gives the same waveforms. Every point of the 16 curves then stays within 0.13 % at tt, ss and ff (`signoff sim signoff/cindel.toml vco --corner C`).

kvdd still moved by −1.6, −4.2 and +13.7 % at tt, ss and ff, with its supply decks sized as before. The lock voltage that places them moved by up to 2 mV with the curves, and kvdd is the difference of two one-level decks only 0.7 % apart at ff, so a 0.1 % change in one of them moves it by 14 %.

Centres from one deck
~~~~~~~~~~~~~~~~~~~~~

The first centre measurement stepped the band code from 0 to 15 at vmid in one deck. Against the curves' centres at tt, the odd bands agreed within 0.09 %, but the even bands read 0.16 to 0.34 % low, each after a switch that opened bit 0. With the even codes first and the odd codes after, band 1 read 0.37 % low after the switch from 14 to 1 opened bits 1 to 3, and the error faded over the next bands. Band 0, measured 2 ns after rest, read 0.24 % low. The centres now come from two decks split at bit 3, each with its even codes rising and then its odd codes falling, so that no switch opens bit 0 or bit 3, and the first band of each deck is led by 20 ns. They then agree with the curves within 0.22 % at tt and 0.18 % at ss (scratch runs on the CI run's netlists).

Ring frequency creeps after the operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band capacitors' switch nodes float while their bits are off, and the ring's frequency creeps for about 0.8 us after the operating point as they charge, which no tuning deck saw, since each holds a level for ten periods. The vco bench now holds band 0 and the band whose centre lies nearest 1.12 GHz at vtune = vmid (vdd / 2, where the centres are measured) for 300 ns, in the tuning decks' loaded oscillator with trap integration at 50 steps a period of the band's centre, and prints drift_pct, the magnitude of the larger change of the mean frequency from 20-40 ns to 250-300 ns as a share of the first, for the ring_drift row of at most 0.05 % at every corner. It printed 0.362 % at tt (band 0 +0.362 %, band 1 +0.167 %) and 0.463 % at ss (band 0, also the band nearest 1.12 GHz, 1063.2 MHz in the first window and 1068.1 MHz in the second), so the row fails on the floating ring (`signoff sim signoff/cindel.toml vco --corner tt,ss`). Band 15, whose switches are all closed, drifted by −0.029 % at ss in a scratch run of the same deck. Two runs gave the same figures. The drift decks took 110 to 128 CPU-s of the bench's 548 to 552 at tt (two decks) and 54 to 66 CPU-s of 464 to 475 at ss (one deck), with other benches sharing the machine, and 16,000 to 20,000 accepted steps each, which longest_run_steps now counts.

Floating band capacitor nodes drifted the ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bit-0 gate capacitors' channel nodes and the MIM bits' bottom plates floated while their bit was off. From the operating point at ss, band 0 at vtune 0.9745 V, the ring read 1114.16 MHz from 20 to 40 ns and 1119.07 MHz from 250 to 300 ns, a drift of +0.44 %, as the floating nodes' charge settled through the switches' junctions. The tuning curves and the loop's transistor cycles measured that drift as if it were tuning. These scratch runs hold one loaded oscillator at a fixed vtune for 300 ns, built as the vco bench builds its decks, and compare the ring's frequency over the two windows.

A resistor from each node to a local mid-supply level was tried first: 24 res_xhigh_po of 0.35 um by 80 um (about 0.5 MOhm at every corner) to a 20 kOhm divider decoupled by 2 pF. The drift fell to +0.041 %, but band 0 fell by 3.7 % to 1073.8 MHz, because half of each 80 um resistor's poly capacitance sits on the node it holds. The same resistors across the capacitors, from each node to its ring node, settled at once (−0.014 %) but put all of that capacitance on the ring nodes, and band 0 fell to 949 MHz.

The ring now ties each off node to its own ring node through a minimum pfet (W 0.42 um, L 0.15 um) whose gate is the band bit. While the bit is off, the pfet shorts the capacitor, so the node follows its ring node within the rails, and no junction is forward-biased and no node is taken past the supply. While the bit is on, the pfet is off and the switch holds the node at vss. No mid-supply level is needed, so none can couple the ring's swing into vmid. Band 0 at ss fell by 3.3 % to 1082.8 MHz with the old V-to-I, and the drift was −0.012 %. With the twelve-copy V-to-I and the final band bank, the drift from 20–40 ns to 250–300 ns is below 0.001 % in every run: band 0 at vmid at tt, ss and ff, band 0 at 0.9745 V at ss, band 2 at tt and band 5 at ff, the bands nearest 1.12 GHz. One tuning deck of band 0 at ss, run alone on the vco bench's netlists with a second deck beside it, took 63.7 CPU-s against 56.3 CPU-s for the single V-to-I with floating band nodes, and a copy without the 24 pfets took about 5 % more than the old one, so the pfets cost about a tenth of each deck.

Band 0 too slow at ss for the count's rounding
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic's count is 32·fc/(N·40 MHz) rounded down or up by the start phase, and its window test passes a count of 31 to 37 only. So a ratio needs a band whose centre lies within 31/32 to 37/32 of N·40 MHz: band 0 at ss at least 1085 MHz for N = 28, and band 15 at ff at most 647.5 MHz for N = 14. Band 0 at ss centred at 1065.9 MHz, and the pfet ties above would have taken it to about 1031 MHz. The ring's frequency grows as about the 0.6th power of its current in band 0 and the 0.85th in band 15 (scratch runs at vmid), so a current that brought band 0 to 1085 MHz alone would have put band 15 at ff near 670 MHz. The band bank is now 1.19 times its last size (MIM sides of 2.58, 3.72 and 5.34 um and a gate capacitor of 2.49 um by 0.8 um), and Rref and Rt are 51.5 and 38.5 um long (15 % more current than 59 and 44.1 um). The vco bench (`signoff sim signoff/cindel.toml vco --corner C`, schematic) gives band 0's centre at ss as 1114.8 MHz and band 15's at ff as 632.8 MHz. From its printed centres, the least margin of any ratio inside some band's limits for a count rounded either way, min(fc/(31/32·N·40 MHz), (37/32·N·40 MHz)/fc) − 1 for the best band, is 3.02 % at tt (N = 25, band 2), 2.75 % at ss (N = 28, band 0) and 2.33 % at ff (N = 14, band 15). Ranges, overlaps and the old window margin hold (table below).

vtune steps kicked vmid through the twelve pairs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the twelve-copy V-to-I, each vtune step of the tuning staircase made the ring overshoot its new frequency by about 0.35 % and return over some 15 periods, so 6 or 7 of the 16 bands at each corner failed the geometric settling test and ran again with levels held twice as long (vco bench, tt, ss and ff, 895, 805 and 874 CPU-s). A scratch transient of the noise bench's V-to-I deck at tt, vtune stepped by 67.5 mV, showed vbn overshooting by 5.2 % of its step at 5 ns and settling with a time constant of about 4 ns. The twelve vmid-side pair devices couple the step into vmid, which the bias block sets through 10 kOhm with no capacitor, and the reference amplifier follows vmid.

A 5 pF gate capacitor on vmid inside the V-to-I cut the overshoot to 0.4 % of the step, and the vco bench retried no band (614, 612 and 610 CPU-s at tt, ss and ff). But vmid then settled with a time constant of about 56 ns after the bias started, and the clock gate bench at ss, which places its enable toggles by the ring's period 200 ns after power-up, saw the ring still speeding up: 10 of its 20 phase bins were hit and the shortest pulse was 0.4478 of a period against at least 0.45. The capacitor is now 1.3 pF (three nfet_01v8_lvt of 7 um by 7 um), a time constant of about 19 ns. The overshoot is 1.5 % of the step at tt, and the clock gate bench at ss gives a shortest pulse of 0.4664 with 19 of 20 bins hit, as before the change.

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

Instances written with m=N alone receive the mismatch of a single unit applied to all N fingers, because the kit's mismatch term divides by sqrt(w l mult). A mismatch sample showed 8 % up/down mismatch and 53 mV dummy offset. The pump side was given mult=N then, but the ring's starving devices, the V-to-I's reference source and the filter's C1 kept m=N alone, so a mismatch sample would have given them the mismatch of one unit. Every m=N instance in every block now carries mult=N.

Dummy amplifier offset
~~~~~~~~~~~~~~~~~~~~~~

With a 4 um by 0.9 um native input pair the dummy node sat up to 20 mV from vcp in mismatch samples, and the up_out and down_in nodes (about 200 fF) share that offset with vcp once a cycle, which is about 4 fC or 100 ps of phase at 40 uA. The input pair is now 16 um wide, and the folding sources and mirror loads have four times the area, which brings the offset to 2 to 4 mV in the same samples.

Static phase error spread at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pfdcp bench with 20 mismatch samples gave a static phase error of 218 ps at ss (mean 61 ps, sigma 52 ps), against a limit of 150 ps, while tt and ff passed at 115 and 113 ps. Over the same 20 samples the dummy node sat 4.7 mV rms from vcp, and each millivolt moved the low and high conditions by 4 to 7 ps. Part of that offset comes from the current that the steered up and down mismatch leaves on the dummy node, about 0.3 uA rms at ss, which by estimate needs 2 mV at the input of an amplifier with a 10 uA tail.

The dummy amplifier now has a 40 uA tail, an input pair of eight 16 um by 0.9 um units, folding sources of 40 uA, cascodes of 2 um length and mirror loads of 4 um length. In the same samples the dummy offset fell to 1.4 mV rms, and its drift across the control range without mismatch from 4.5 mV to 2.7 mV. An intermediate step with half the tail and half the pair area gave 165 ps at ss. The amplifier draws 60 uA more than before. The larger pair adds gate capacitance on vcp, which was not measured here.

=====================  ==========  ==========  ==========
ss, 20 samples         First       Half step   Now
=====================  ==========  ==========  ==========
dummy offset, rms      4.7 mV      2.5 mV      1.4 mV
spe_ps mean            61.4 ps     53.4 ps     44.0 ps
spe_ps sigma           52.2 ps     37.1 ps     29.1 ps
spe_ps, 3 sigma        218.0 ps    164.7 ps    131.2 ps
=====================  ==========  ==========  ==========

About 9 ps rms of detector delay mismatch (ref to up against fb to dn) and 9 to 17 ps rms that neither the dummy offset, that delay nor the up and down mismatch explains remained in each condition at the half step. Each run is `signoff sim signoff/cindel.toml pfdcp --corner ss` with its 20 samples.

Charge search cuts that moved the static phase error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To cut the pfdcp bench's cost, the search for the zero-charge offset was shortened and compared sample by sample with the last CI run. Steady pairs of two cycles at each of two offsets read spe_ps about 1 ps above the full search, and 7 of 40 samples moved by more than 2 ps. A first round at 20 ± 50 ps moved 3 of 40 samples by 2.1 to 2.65 ps, because a cycle's charge follows the previous cycle's offset, so the first round now runs at 25, −15 and 65 ps. Pausing the transient to set later offsets made ngspice report a convergence failure, which the log check rejects. A pseudo-transient operating point (optran) moved the pump currents by up to 45 %. A 1 ns step with a trimmed run moved the ripple's fundamental from 5.7 to 10.2 nA at tt, so the ripple keeps its full deck. The kept search moves spe_ps by at most 1.8 ps a sample at tt, ss and ff (`signoff sim signoff/cindel.toml pfdcp --corner C`, 20 samples).

Static phase error without margin at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pfdcp bench gave a static phase error of 131.1 ps at ss (3σ of 20 samples, the signed worst of six conditions) against 150 ps, and a rerun gave the same. With 20 samples the 95 % upper bound of σ is 1.37 times its estimate, so that left no margin. The samples fell in two groups, because the worst condition was code 17 at vcp 1.26 V in most samples (+32 to +78 ps) and code 17 at 0.45 V in two (near −31 ps). Without mismatch the six offsets ran from −8.5 ps at 0.45 V to +39.8 ps at 1.26 V, so the spread over vcp counted as much as the mismatch.

Two causes stood out. The kit scales an nfet_01v8's threshold mismatch by factors of its width and length that grow steeply below about 1 um of width, so a 0.42 um by 0.15 um device has a σ of about 55 mV against 13 mV at 1.68 um, and the detector's set and reset paths and buffers were built of such devices. The dummy amplifier's offset moved the conditions by about −7 ps per millivolt, and without mismatch it already sat 0.5 mV above vcp at 0.45 V and 2.2 mV below it at vdd − 0.45 V, where its folding sources and cascodes had left saturation.

Each attempt below was run at ss on scratch copies of the circuits through the bench's own script with the corner's models, first without mismatch and then on the samples of the same seeds that signoff draws. The kept circuit was then run through `signoff sim signoff/cindel.toml pfdcp --corner C` with its 20 samples.

.. list-table::
   :header-rows: 1

   * - Attempt at ss
     - Offsets without mismatch, code 17 then code 22, at 0.45 V, vmid and vdd − 0.45 V (ps)
     - 3σ of 20 samples (ps)
   * - circuits as they were
     - −8.5, 14.5, 39.8, −3.7, 12.9, 22.6
     - 131.1
   * - detector's last buffer stages twice as wide
     - −6.1, 12.6, 36.2, −2.6, 11.1, 22.1
     - not run
   * - steering and replica switches twice as wide
     - −2.8, 16.1, 27.5, −1.2, 15.1, 20.7
     - not run
   * - dummy node held at vcp by an ideal source, to size the amplifier's share
     - −4.8, 13.3, 24.7, −1.1, 11.9, 14.3
     - not run
   * - switches twice as wide, and the detector's flip-flops, reset loop and buffers four times the logic size
     - −14.5, 8.4, 12.3, −11.1, 9.4, 9.3
     - not run (four samples moved by up to −40 ps at vdd − 0.45 V)
   * - the same with the dummy amplifier rebuilt (next note)
     - −15.3, 8.9, 10.0, −11.6, 9.8, 7.7
     - 68.0
   * - the same with the NOR and the delay stage back at the logic size (kept)
     - see the table below
     - 75.7

The kept circuit has the detector's flip-flops, reset driver and output buffers at four times the logic size, the steering and replica switches at twice their width, and the rebuilt dummy amplifier. With the detector resized, the two samples at +77 and +78 ps fell to +35 and +39 ps. Over the same 20 samples at ss, the difference of the ref to up and fb to dn delays at zero offset went from a mean of 6.0 ps and σ of 9.3 ps to 1.0 ps and 2.3 ps (the detector's timing run of four cycles on scratch copies). The samples still fall on both sides, since code 17 at 0.45 V stays about 12 ps below the mean of the other conditions. Much of the remaining spread is the dummy amplifier's offset, which moved one sample by 17 ps at 0.45 V against an ideal follower. The bench's CPU rose from 1456 to 1763 s over the three corners (user and system time of `signoff sim` on this host, the runs before from a clean copy of the tree before the change). The dummy node's runs take 44 to 57 s a corner, and the rest comes from the charge search, which now takes about 520 accepted steps a run in place of 440 with the faster edges of the larger detector. Its first round now spans 40 ps either side of 0 ps in place of 25 ps, where the kept circuit's samples fall, and no sample needed a second round.

.. list-table::
   :header-rows: 1

   * - pfdcp bench, 20 samples
     - tt
     - ss
     - ff
   * - static_phase_error, 3σ (ps), before
     - 79.1
     - 131.1
     - 87.1
   * - static_phase_error, 3σ (ps), kept circuit
     - 70.5
     - 75.7
     - 56.6
   * - dummy_follow, worst sample (mV), kept circuit
     - 36.9
     - 32.9
     - 42.3
   * - bench CPU (s), before and kept
     - 504, 561
     - 392, 485
     - 560, 717

Scaled reset loop shortened the reset pulse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the NOR and the reset delay stage scaled four times along with the flip-flops, the up and dn pulses at zero offset fell from 308 to 218 ps at tt and from 241 to 166 ps at ff, below the 250 ps of the plan, because the delay stage drove its larger load faster. Both flip-flops share these two stages, so their mismatch does not part up from dn, and they went back to the logic size. The pulses then lasted 321 ps at tt and 241 ps at ff, with ref to up and fb to dn delays of 172.7 and 172.2 ps at tt and a near window of 920 ps (measure_detector on scratch copies, without mismatch). Near zero offset the net charge per cycle rose with the offset at 39 to 61 uA at ff, close to the pump current, so the detector has no dead zone.

Dummy driver short of the pump current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With up held on at ss, 125 °C and code 22, the dummy node fell to 0.17 V at vcp 0.45 V and 0.31 V at vcp 1.26 V, because the dummy driver's 40 uA tail gave only 32 uA there. The new pfdcp figure dummy_follow_mv read 298 mV at ss without mismatch. The tail was first raised to 12 units of 10 uA, 1.5 times the 76.4 uA of code 31 at ff (the largest code, which ICP_OVERRIDE can select), with folding sources to match. The node then followed, but read 56, 62 and 70 mV at ss, tt and ff without mismatch. A folded-cascode stage gives its output current from its input difference, so while a pulse steers one source to vcp the node sits about Icp/Gm from vcp, 36 mV for 35 uA and 0.96 mS at ss, and overshoots further in the first 5 ns while the folding nodes catch up. Current capacity alone does not reach the row's 50 mV, and the transconductance sets the size.

.. list-table::
   :header-rows: 1

   * - Dummy driver, tail units of 10 uA, input pair units, capacitor
     - dummy_follow at ff without mismatch (mV)
     - worst of 20 samples at ff (mV)
   * - 12, 8, 2 pF
     - 70.4
     - not run
   * - 16, 12, 2 pF
     - 53.6
     - not run
   * - 20, 16, 2 pF
     - 44.2
     - 57.3
   * - 24, 16, 2 pF
     - 39.0
     - 49.8
   * - 28, 16, 2 pF
     - 35.4
     - 45.2
   * - 20, 16, 4 pF
     - 38.5
     - 49.0
   * - 24, 16, 4 pF (kept)
     - 34.2
     - 42.8
   * - 24, 16, 4 pF, loads 8 um long
     - 39.4
     - 50.0

The samples spread by up to 15 mV because the tail follows the β-multiplier's current, which mismatch moves. The kept driver has 24 units of tail, folding sources of 16 um by 1 um and cascodes of 16 um by 0.5 um with their own bias, so that both keep 60 to 90 mV above saturation at vdd − 0.45 V, and a 4 pF capacitor. Longer loads cut the systematic offset at vdd − 0.45 V from −1.9 to −1.2 mV but slowed the mirror, so they stay 4 um long. The driver can source or sink about 230 uA, three times code 31 at ff. The bias and pump draw 685 uA at tt against 304 uA before (operating point of the pump alone, both switches off), about 0.69 mW more. The sixteen-unit input pair adds 88 fF on vcp, where the pump now shows 188 to 199 fF against 100 to 106 fF before (AC at 1 MHz at tt, ss and ff, without the filter).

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

Loop bench cost at ff
~~~~~~~~~~~~~~~~~~~~~

At ff the loop bench cost more CPU than at tt in both of its parts. ngspice's rusage on short runs of the same decks at both corners, on the circuits of the first loop, showed where. In 0.2 us of the transistor loop every time step sat at the 17.9 ps maximum at both corners (11,292 steps at tt, 11,293 at ff, none rejected), but ff took 48,961 Newton iterations against 45,340 at tt. The fast, cold devices move their nodes further within one step, so each step needs more iterations. Matrix load, the device evaluation, took about three quarters of the transient time. The old tuning run was worse. In 10 ns of its 16 oscillator copies, ff rejected 213 of 1030 steps and took 4641 iterations, against none rejected and 2961 iterations at tt, because band 0 runs at 1.55 GHz there with edges too fast for its 15 ps step.

Neither a coarser step nor looser tolerances made the transistor run cheaper. At 25 steps a ring period the 37.5 ns probe run took 1263 steps, 96 of them rejected, and 10,358 iterations, against 2108 steps and 9077 iterations at 50. An abstol of 1e-10 A and a vntol of 10 uV gave 8931 iterations, device bypass gave 10,051, and the KLU solver saved about a tenth of the transient time. The run's cost is set by its length, and the 2 ns start needs 1.3 to 1.9 us to settle and hold its last 21 edges, which is over 30 minutes a corner on a machine three times slower than the CI host.

The bench now runs the specification's two-run form. The settling run uses the behavioural model fitted at the corner, and the transistors run only ten reference cycles from the same start. The tuning run measures band centres from band 0 down to the first one below N fref and then the nine-point curve of the nearest band alone. At ss a corner now takes 919 CPU-s on a shared 2.0 GHz host, 561 of them in the 16,267 steps of the transistor cycles, and 17 minutes of wall time.

Model started off the transistors' frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first comparison at tt gave an agreement of 24.6 %, and the model's phase error fell far slower than the transistors'. The bench took the ring's free-running frequency from the whole probe run, but the probe's detector sets dn on the divider's first edge with no reference edge to end it, so vtune fell by 232 mV before the probe ended. The frequency read 1112.1 MHz, and the model's curve was moved by 13 mV to match it, a 0.7 % frequency step that the transistors never saw. The frequency is now taken from the ring's edges before the divider's first edge, where vtune holds its preset within 0.2 mV. It reads 1120.16 MHz, the curve moves by 0.1 mV, and the same model run gives an agreement of 9.0 % over the ten cycles (a run of the model alone on the transistor run's figures). The anchor has since moved to the ring's last ten periods before the loop closes (see Ring drifted under the ten cycles).

Coarser step moved the ring's frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A coarser step in the ten transistor cycles would cut their cost in proportion, but the simulated ring slows as the step grows. At tt, copies of the bench's probe and loop decks at 40 steps a ring period read the free-running ring at 1119.20 MHz against 1120.24 MHz at 50, and at 25 steps at 1115.99 MHz. The transistor phase errors moved by up to 70 ps at 40 steps and 290 ps at 25, and the last one went from −283 ps to −217 and +4 ps. Device bypass halved the probe's CPU but read the ring at 1147.0 MHz. The bench keeps 50 steps a ring period and its tolerances, and now stops the probe 35 ring periods in and the loop a quarter period after its last reference edge, which leaves every figure as it was.

Ring drifted under the ten cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench took the ring's frequency for the model's curve as a mean from 5 ns to the divider's first edge of its probe. That span holds the ring's start from its kick. At ss (loop bench, schematic) the probe's ring ran 1203 MHz in its first period, 1125.6 MHz at 5 ns and 1116.7 MHz from 16.8 ns, so the mean read 1118.241 MHz, 0.134 % above the frequency at which the loop closes. The ring then drifts upward for the rest of the run, because the band capacitors' switch nodes float while their bits are low.

The bench now anchors the model's curve on the ring's last ten periods before the loop closes, read in the loop run itself, which runs as its probe up to its first reference edge. The ten cycles therefore start from the state that the anchor was read in, and the probe reads the same anchor. A second run of the same deck with vtune held at the preset by a source gives the ring's own change over the ten cycles (ring_change_pct). Reading the free ring before the loop closes would need a hold as long as the ten cycles in both the probe and the loop run, so the held run costs less. It costs as much as the loop run, 15,918 steps at ss, and the bench took 18.5, 21.4 and 20.8 minutes of wall time at ss, tt and ff on one core (`signoff sim signoff/cindel.toml loop --corner C`).

==============================  ==========  ==========  ==========
Figure (loop bench, schematic)  ss          tt          ff
==============================  ==========  ==========  ==========
anchor_mhz                      1116.749    1118.787    1119.244
anchor_offset_mv                +7.69       +2.04       +1.25
anchor_offset_pct               −0.290      −0.108      −0.068
ring_change_pct (tenth cycle)   +0.465      +0.155      +0.055
agreement_pct                   23.0        6.5         5.0
model_settle_us                 0.277       0.176       0.401
cpu_s, held_cpu_s               467, 420    562, 447    504, 402
==============================  ==========  ==========  ==========

The bench with the mean from 5 ns gave 16.2 % at ss on the same circuits, because the anchor then sat 0.134 % above the ring and hid part of the drift. The held ring at ss moved +0.074 % in the first cycle and +0.465 % by the tenth, and the closed loop's ring ran −0.093 % against the model's curve in the first cycle and +0.502 % in the tenth. The drift, not the anchor, sets the agreement at ss. At ff the probe's vtune moved by 1.68 mV before the loop closed, so the held run, whose vtune sits exactly at the preset, read its own anchor 0.036 % above the loop run's. ring_change_pct is therefore taken from the held run's own anchor.

A design run of the same held deck for 1 µs (CINDEL_LOOP_RING_US=1, ss, schematic, 56,476 steps, 1546 CPU-s) shows the drift.

================  ==========  ==================
Window            Ring (MHz)  From the anchor
================  ==========  ==================
5 to 25 ns        1118.483    +0.151 %
25 to 50 ns       1117.630    +0.074 %
50 to 100 ns      1119.267    +0.221 %
100 to 200 ns     1120.823    +0.360 %
200 to 300 ns     1121.893    +0.456 %
400 to 500 ns     1122.934    +0.549 %
600 to 700 ns     1123.433    +0.594 %
900 to 1000 ns    1123.801    +0.627 %
================  ==========  ==================

The first window holds the start from the kick. The ring still rose by 0.004 % over its last 100 ns. Once every band node has a DC path, ring_change_pct should stay below 0.05 %, and anchor_trend_pct, the change between the halves of the anchor's periods, shows whether the hold before the loop closes is still long enough.

Benches
-------

Logic bench crashed in the faulted copy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run on a clean clone of commit 3e7aa9a, the logic bench ran in the sign-off but crashed in the copy that carries the logic fault, with an ImportError from benches/model.py. Run as a script, a bench has its own folder first on Python's path, and the logic and vco benches put the project root in front only where it was not on the path already. Where the root was already there behind the benches folder, `from model import` found benches/model.py, so the fault counted as not caught. Both benches now put the root first unconditionally, as the other benches do. Running the logic bench with PYTHONPATH set to the root showed the ImportError before the change and none after it.

Pump check driven by ideal sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pump check drove the pump's up and down inputs from behavioural sources through 1 Ohm, so neither the detector's edges nor its skew reached the pump, and it had no mismatch. It was replaced by the pfdcp bench, where the transistor detector drives the pump from clocks with 100 Ohm and 30 ps edges, and 20 mismatch samples run at every corner.

Five tuning points hid the gain's fall
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With five vtune points a band, the fits saw the ring's gain only as an average over 0.225 V steps, while it falls from about 0.6 to 0.42 of fc per volt across band 0 at ss. Kvco taken as 0.556·fc was right only near the middle of a band. Every tuning measurement now takes nine vtune points a band through one function, and the model follows the measured curve of the band in use, piecewise linear in vtune.

Power bench started far from lock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first power bench started the reference at a fixed 20 ns, so its first edge met the divider's with an arbitrary error of up to a reference period. The pump pulled vtune down for most of a cycle, the ring fell to 800 MHz and clk_out averaged 1079 MHz over the power window, which the bench refused. The bench now finds the divider's first edge in a short probe run with the reference held low and places the reference edge on it, and clk_out then averages 1120.5 MHz at tt.

Divider bench stopped on a broken divider
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the planted swallow-gate fault at ss, the divider bench printed wrong_periods = 66 but then exited with an error, because tc never changed where the retimer samples it and the setup slack could not be measured. signoff counts a crashed bench as no catch, so the fault was not caught. The bench now exits with an error for a missing slack only when every period is right, and otherwise reports the wrong periods and says on its log that the slack was not measured.

Walk at a 40 ps step moved the retime slack
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To cut the divider bench's CPU time, the walk was first run at a 40 ps step in place of 20 ps. It took 12,435 accepted steps in place of 23,372 and counted every period right, but retime_slack_ps moved from 618.3 to 608.0 at tt, because the slack is read from tc and ck crossings between steps. A step of a 22nd of the walk period (30.3 ps at tt) gives 615.8 against the same setup times, and the walk now uses it. The bench then reads 614.6 at tt and 557.2 against 561.7 at ss (`signoff sim signoff/cindel.toml divider --corner C`).

Setup bisection at a 10 ps step took a late tc rise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The setup search that replaced the sweep of all 28 retimer copies in one deck first ran its small decks at the sweep's 10 ps step. At tt it took a tc rise at the 20 ps offset, found the rise taken from 164 ps before the ring edge in place of 193 ps, and retime_slack_ps read 644.0 in place of 618.3. A change at that offset leaves the retimer's latch near balance. A lone copy's fb ended at 1.56 V with a 10 ps step, 0.25 V with 5 ps and 0.05 V with 2 ps, so the coarse step took a change that finer steps reject, as the crowded sweep deck did. The setup decks now step at 2 ps, where lone copies at tt give the sweep's boundaries for both senses.

KLU moved the retimer's power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With KLU in every divider deck, retimer_mw read 0.015 in place of 0.016 at tt. KLU reaches the operating point by dynamic gmin stepping, where the default solver needs none, and the counters then start from another state. The retimer's current moved from 8.622 to 8.608 uA, across the printed digit. The divider bench's power deck keeps the default solver and reads 8.622 uA again, while its timing decks keep KLU.

Loop bench out of time at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first whole sign-off run stopped the loop bench at ff after its 30 minutes, with eight runs sharing the machine. The ff transistor run takes more CPU than those at tt and ss, because each of its steps takes more Newton iterations (see Loop bench cost at ff). The bench's time limit was raised to 60 minutes, and is back at 30 minutes with the two-run form.

CI over its hour
~~~~~~~~~~~~~~~~

The clean-clone CI run of commit 3e7aa9a took 4912 s on an 8-core 2.0 GHz machine, against the 60 minutes aimed at. Its spec check took 2706 s and its faults check 2173 s. signoff runs two runs of each fault side by side, so the pump fault's three model runs took two rounds of the model bench, which then took 19 to 22 CPU-minutes a corner, most of it the nine-point tuning of all 16 bands. No check was dropped and no sample, corner, phase or period was cut. These changes brought the benches down.

=========  ===============================================================================  ==================
Bench      Change                                                                           Wall time in CI
=========  ===============================================================================  ==================
model      centres of all bands from two band-stepping decks, nine-point curves only for    1396 to 1483 s to
           the 8 to 13 bands whose window can hold a ratio, the first curve sized from its  542 to 748 s
           centre, 36 steps a period in the fits, pump codes 17 to 21
vco        45 steps a period in place of 50 and ten-period holds for sized bands, KLU       693 to 787 s to
                                                                                            458 to 509 s
loop       shared band search, a shorter probe and tail                                     1051 to 1335 s to
                                                                                            672 to 752 s
divider    retimer setup by bisection in small decks, grouped start cases, walk and ramp    781 to 896 s to
           steps sized to their edges                                                       368 to 579 s
clkgate    only the two bands beside 1.12 GHz searched, a 20 ps step, shorter settles       566 to 706 s to
                                                                                            187 to 225 s
pfdcp      one deck for the first round of the charge search, secant steps, 1 ns steps in   37 to 81 s to
           quiet stretches                                                                  15 to 35 s a sample
power      two bands searched first, a window of two reference periods                      973 s to 259 s
=========  ===============================================================================  ==================

Against the run of 3e7aa9a, the figures that rows judge moved by at most 1.7 % (cold_start 9.07 to 9.22 us at ss, bandwidth_low 1.979 to 1.960 MHz at ff, model_agreement 15.6 to 16.0 % at ss), through the small shifts of the tuning curves. The clean-clone CI run of commit be2ef7f took 2362 s (spec 1280 s, faults 1050 s) and ended SIGNOFF OPEN with all three faults caught. The model, vco and divider benches still take longer than the plan's budgets, and stand in signoff/pending.

Window margin left out the count's rounding
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The window_margin row took N fref against 0.85 to 1.06 times each band's centre at vmid, but the logic compares 32 N with M = count N (rtl/cindel_window.sv, 17 M <= 20 (32 N) and 100 (32 N) <= 106 M), where the count of fb edges over 32 reference cycles is 32 fc / (N fref) rounded down or up by the start phase, and one count at N = 28 is 3.6 % of M. At ss band 0's centre was 1065.9 MHz, 0.88 % inside the top of its window at N = 28 on the centre, but its count reads 30 or 31, and with 30, M = 840 fails 100 (896) <= 106 (840), so a cold start ends in CAL_FAIL for about half of all start phases. The vco bench now applies the logic's integer test to both roundings of each band's count and takes the smaller margin, each term from the integer difference of the test's two sides, so the margin is 0 on the test's edges and at least 0 only where both counts pass. The same centre gives −0.63 % at N = 28 (counts 30 and 31) and a centre of 1090 MHz gives +2.69 % (31 and 32), by hand from the integer test and in the unit tests. With 32 cycles the ratio cancels from the test, so a band holds N exactly when 32 fc / (N fref) lies from 31 to 37, a window of 0.969 to 1.156 times N fref for the centre in place of the 0.943 to 1.176 that the centre alone gave, and band 0 at ss needs a centre of at least 1085 MHz for N = 28.

Model
-----

Edges tied to the time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first behavioural loop needed a 25 ps maximum step, because an adc_bridge sees the oscillator's crossing only at the next time point, so every divider and detector edge came up to one step late. A 3 us relock took 125,000 steps and 49 CPU-s on nominal fits at tt (scratch runs). The oscillator now bounds its step with $bound_step so that a time point lands 1 ps after each half-cycle crossing, and the maximum step is 1 ns. The same run takes 13,000 steps and 4 CPU-s, its phase errors lie within 7 ps of a 200 ps-step run, and the fb edge lands 2 ps from the predicted time.

Several loops in one deck
~~~~~~~~~~~~~~~~~~~~~~~~~

Eight relock loops in one deck ran 14 times slower than one loop alone, not 8 times, because every loop's edges cut the time step of all the others. The bench runs one loop a deck.

Band curves summed in one source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first tuning source summed all sixteen band curves, each weighted by its four band bits, and took half of the run's CPU. The pump source did the same over its codes. Both now pick one curve or one code table through a ternary chain on the band or code index, which costs about as much as a single curve.

Pulse filter longer than the divider delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the nominal 100 ps divider delay, the loop started 172 ps off its predicted phase. The inertial filter that drops pulses above the divider's highest frequency takes half a period at that frequency, 250 ps at 2 GHz, and the output delay could not go below zero. The deck writer now computes the filter and output delays in one place and predicts the first fb edge from their sum, and the nominal delay is two ring periods at 1.12 GHz plus 100 ps.

Pump running against the preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cold starts showed vtune far from vmid while the preset switch held it there. During BIAS and SEARCH the detector and pump run on whatever fb the searched band gives, and the preset ties vcp to vmid only through the switch and the 10 kOhm of the bias's vmid divider. At tt on nominal tuning curves, vtune sat at 1.216 V at N = 21 (measured pump, detector and divider) and at 0.493 V at N = 14 (nominal pump), against 0.9 V. The band counts are then taken up to 0.32 V off vmid, about 18 % of a band's centre. At N = 14 the search settled on band 8 and the loop locked at 0.48 V, 30 mV inside the control range. The logic now holds the pump code at 0 while the preset is closed. In the model bench's cold starts at N = 14, 21 and 28 (signoff sim, model bench, tt and ss), vtune then stays within 29 mV of vmid at tt and 48 mV at ss while the preset is closed.

Coarser divider delay run
~~~~~~~~~~~~~~~~~~~~~~~~~

A 40 ps step in the divider delay run of the model's fits cut it from 31 to 21 CPU-s at tt but moved the delay from 840.4 to 852.6 ps, so the run keeps its 20 ps step. Holding only the band in use in the relock decks changed the phase errors by up to 9 ps for about 6 % of their time, so the decks now drop only the pump codes that a run cannot reach, which leaves their output unchanged.

Filter fitted without the pins that load it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's filter was the lpf cell alone, and its fit ran the cell alone too. In the transistor loop the pump's output loads vcp and the V-to-I's input loads vtune, and both grew when the pump was resized and the V-to-I went to twelve copies. The cell's C2 and C3 were cut so that the totals stay at 0.52 pF and 0.42 pF, so the model saw C2 and C3 about a third short. The filter's AC run now also drives the idle pump's vcp pin and the V-to-I's vtune pin alone, both biased by the bias cell and held at its vmid, and reads each pin's capacitance from 100 kHz to 10 MHz. The linear loop takes the cell's C2 and C3 with these loads added, and the behavioural decks place a capacitor of each measured load beside the lpf cell. At ss the pump gives 187.8 fF and the V-to-I 108.5 fF, so C2 reads 0.637 pF in place of 0.449 pF and C3 0.453 pF in place of 0.344 pF. The run costs about 1 CPU-s.

The pump's pin holds 187.7 fF within 0.1 % up to 1 MHz and rises above 10 MHz, to 193.5 fF at 15.8 MHz and 385 fF at 100 MHz. The V-to-I's pin stays within 2 % of 108.5 fF up to 630 MHz. Its conductance is slightly negative and about 5 % of the capacitive part at 2.5 MHz, and the model leaves it out.

.. list-table:: Model and loop benches at ss, schematic, before and after the loads
   :header-rows: 1

   * - Figure
     - Limit
     - Cell alone
     - With the loads
   * - bw_min_mhz
     - at least 1
     - 1.246
     - 1.236
   * - bw_max_mhz
     - at most 3
     - 1.770
     - 1.748
   * - pm_min_deg
     - at least 50
     - 60.6
     - 58.11
   * - relock_us
     - at most 2
     - 1.526
     - 1.501
   * - coldstart_us
     - at most 12
     - 9.27
     - 9.296
   * - agreement_pct
     - at most 20
     - 3.4 to 6.5
     - 5.4

Runs: `signoff sim signoff/cindel.toml model --corner ss` (615.7 CPU-s, 486.5 of them for the fits) and `signoff sim signoff/cindel.toml loop --corner ss` (1217 CPU-s, 501 of them for the ten transistor cycles), both on the schematic with the prescaler and retimer extracted. The loop stayed locked. The model figures before the change are those of the note on the twelve-copy V-to-I under Noise, and the agreement before is that of the loop bench's earlier runs at ss. The noise bench, whose filter fit now carries the same loads, was not rerun.

Control logic
-------------

Calibration thrown off by the pump
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench shows the fault of the note "Pump running against the preset" above as failed cases. The search calibrated N = 14 into band 8 and N = 28 into band 4, and neither window holds its ratio. The calibration that cannot succeed at N = 28 never raised CAL_FAIL, and the one at N = 14 locked with clk_out released. At the end of BIAS vtune stood at 0.48 V at N = 14 and 1.81 V at N = 28, the second past the supply only because the model's pump has no compliance. The control logic now holds the pump code at 0 while the preset is closed. With it, BIAS ends at 0.87 V, the search calibrates N = 14 into band 14 and N = 28 into band 1, and the bench passes all 58 checks of its 11 cases. Runs: `signoff sim signoff/cindel.toml logic --corner tt` on the plan's fits, before and after the change.

Stale count taken after a restart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A legal ratio write during SEARCH restarted the band search, but the count in flight went on. Its done could arrive one cycle after the restart and was taken as the first band's result, counted at the old ratio and scaled by the new one. Where the search's done and the restart met on the same edge, the sequencer went to CODE while the search started again. The unit testbench now writes N = 14 at every cycle of a 212-cycle search at N = 28 (case restart_sweep_n28_to_n14). Before the change 3 of 214 writes failed there, two with M = 448 for band 8 whose centre counts 472.7, and one that moved the band with the preset open and ran out of ACQUIRE. The band search now drops a count that ends on the edge where it asks for a new one, and the sequencer ignores a done while its restart is on its way to the search. All 214 writes then lock in a band whose window holds 14, with the code from that band's own count. The same sweep from 14 to 28, 21 to 27 and 27 to 15 in a scratch copy of the testbench also passed every write. Runs: `python3 -m pytest -q tests/logic`, before and after the change.

Hold-off ended on the first returned window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The lock detector's hold-off after a walk step ended on the first cycle that the window flag came back, although the step itself waited for 8 held cycles. A flag back for 2 cycles and low for 6 reached 4 misses, so the logic gated clk_out, set LOL and searched again (unit testbench, case walk_holdoff, 19 errors before the change). The walker now clears the hold-off only where it ends the step, after 8 held cycles, or at the 160-cycle limit. The case walk_holdoff_limit checks that a window that never returns still gives LOL 166.5 cycles after the step.

Band override left the clock running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A BAND write with BAND_OVERRIDE reached the ring at once, so while locked clk_enable stayed high with the ring far off frequency until loss of lock gated it, and during a walk the walker went on with the old band's M and code. A BAND write while locked now sends the sequencer through GATE to a search of one count, and the register block holds the band in use until one cycle after the preset has closed. A first version of the change gave the search the band output, which was still held at the old band when the search started, so it counted and locked the old band (cases band_write_locked and band_write_during_walk, locked in band 4 and not the written 3 and 5). The search now takes the written value from the register itself.

Cold start at N = 28 over the start phase at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The unit testbench runs a cold start from 48 start phases of fb over the longest fb period of any band, at N = 14, 21, 27 and 28, with the band centres of the vco bench at ss and ff (schematic, `signoff sim signoff/cindel.toml vco --corner ss` and `--corner ff`). With band 0 at 1065.89 MHz at ss, 30 of the 48 start phases at N = 28 ended in CAL_FAIL, because band 0 counts 30 or 31 there and a count of 30 gives M = 840, outside the window. Every other ratio and corner locked from every phase. The case cold_start_phases_ss_n28 stays as a listed miss until band 0 runs at 1085 MHz or more at ss. The ss centres come from the lines of the ss run's output, copied before the ff run of the same bench emptied its run folder.

Count started at the band change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ss centres of the redesigned ring (band 0 at 1114.79 MHz), one of the 48 start phases at N = 27 locked with M = 864 for band 0, a count of 32 where the window holds 33.03 fb periods. The counter waited 2 cycles after its start, but each sample shows the fb count of two reference edges before, through the synchroniser, so the first sample showed the count at the very edge that moved the band. The testbench's ring stand-in ends the half period in progress at the old band's frequency, as a ring still settling to its new band would. At that phase band 1 ran the first half period after the move to band 0 (13.94 ns in place of 12.11 ns), and the window's 33rd edge came 0.35 ns after the edge of the last sample.

The counter now takes its first sample 6 cycles after its start, so the sample shows the count 4 cycles (100 ns) after the band change. That is longer than one fb period of the slowest band the search can meet, band 15 at ss with N = 28 (83 ns). A count now lasts 39 cycles from the band change to its result, in place of 35, so a cold start of six counts takes 24 cycles (0.6 µs) longer. The unit testbench locks 385 cycles after the ratio write in place of 361, and the logic bench locks 9.49 µs and 9.64 µs after reset release at N = 14 and 28. The model bench at ss gives a cold start of 9.571 µs against at most 12 (`signoff sim signoff/cindel.toml model --corner ss`, schematic fits, logic in d_cosim).

The unit testbench now checks every count that the search takes against the counted band's true centre, and the case count_after_slowest_band_ss_n20 counts band 8 right after band 15, from 48 phases over band 15's fb period. Band 8 counts 20.01 there on its true centre, so a late first sample reads 19.

=====================================  ================  ===============
Case                                   Failed before     Failed after
=====================================  ================  ===============
cold_start_phases_ss_n14               5 of 48 phases    0 of 48 phases
cold_start_phases_ss_n27               1 of 48 phases    0 of 48 phases
cold_start_phases_ss_n28               8 of 48 phases    0 of 48 phases
count_after_slowest_band_ss_n20        10 of 48 phases   0 of 48 phases
=====================================  ================  ===============

Before the change the first three failed with the new check of every count in place, and the case cold_start_phases_ss_n28, a listed miss, passes all 48 phases with these centres. Runs: `python3 -m pytest -q tests/logic` before and after the change (30 cases, all passed after), and `signoff sim signoff/cindel.toml logic` after it (failures 0, 11 cases, 58 checks, behavioural loop at tt).

Clock gate
----------

Gate over the buffer's power budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first gate kept a dummy load on first_p, sized to match the gated stage's input, and clocked its flip-flops through inverters of 0.84 um and 1.68 um. Driven by a 1.12 GHz differential source through 100 Ohm, it drew 1.57 mW against 1.44 mW for the ungated buffer in the same deck. The dummy was removed and the clock inverters cut to minimum, because the ring's load is set by the receiving inverters and not by what first_p drives. The same deck then gave 1.48 mW. Runs are scratch decks of the buffer alone at tt.

Gated stage moved the duty cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Replacing the second inverter (nfet 3 um, pfet 6 um) by a NAND with a series nfet pair of 6 um and a pfet of 6 um raised the clk_out duty cycle from 49.4 % to 51.6 % in the same scratch deck. A pfet of 7 um brings it to 50.0 % with rise and fall times of 83 ps and 70 ps, against 82 ps and 72 ps before.

Ring start-up passed to clk_out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With enable already high at power-up, the gate opened three ring cycles after the ring started. The ring's swing grows from 1.40 V to 1.69 V over about fifteen cycles and its high share from 0.45 to 0.49, so the first clk_out low pulse lasted 0.409 of a settled period. The gate now counts about ten ring cycles after en rises before enable passes, with a charge pump from an 8 fF share into a 6 um by 6 um MIM capacitor that en low empties. The shortest pulse rose to 0.478, and clk_out now starts 14 ring cycles after the ring. Run: `signoff sim signoff/cindel.toml clkgate --corner tt`.

Counter too costly to simulate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A first cycle count used a ripple counter of four static flip-flops and brought the buffer to 158 transistors. ngspice's subcircuit expansion of the kit's devices grows with the square of their number in a deck (500, 1000 and 2000 transistors took 10, 33 and 126 s at tt), so four tuning copies took 46 s to expand against 9 s with the ungated buffer. The charge pump replaced it, and the buffer now has 85 transistors and two capacitors.

Divider delay run too short at ff
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Shortened from 50 ns to 36 ns to save CPU, the fixed 1 GHz run of the divider fit held only one fb edge at ff, because the counters gave their first edge at 29.8 ns there, and the model bench stopped (signoff sim, model bench, ff). The run is now 60 ns, long enough for three edges after a first edge at 29.8 ns.

Shared power-up through a snapshot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To run the power-up once for both the period run and the toggles, the start deck was paused 200 ns in, saved with ngspice's snsave, reloaded with snload and resumed. The resumed ring ran at 1188.7 MHz over 220 to 280 ns against about 1100 MHz without the pause (ss, scratch copies of the period deck), so the snapshot does not carry the whole state. The bench still runs the power-up in both decks.

Retimer layout
--------------

Generator devices missing from the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first layout script defined a rounding procedure named snap. Magic's device generator calls Magic's own snap command while it draws, so every gencell call stopped with "wrong # args" and the GDS held only the wiring, which `signoff extract signoff/prescaler.toml retimer` reported as no transistor in the layout. The procedure is now called on_grid, and the extraction matches all 23 devices.

ck reached a pfet gate through poly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first routing had four metal1 tracks in the channel, and the ck gate shared by xp8 and xn8 took its contact on the track beside the nfets, so xp8 saw ck through about 2 um of poly. A fifth track lets ck run on the two outer tracks, joined by a metal2 strap, and each ck gate now has a poly run of about 0.5 um from its diffusion to its contact. The cell grew from 83.0 to 85.4 um².

Planted fault broke DRC as well
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first version of the ph contact fault removed the gate's mcon with Magic's erase, which also took away the li and metal1 of the contact and left notches that both DRC decks reported (met1.1, m1.1 and m1.7). The patch now repaints li and metal1 after the erase, so the fault leaves DRC clean and fails only LVS.

Prescaler layout
----------------

Start check too short for the drawn prescaler
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the extracted prescaler the divider bench at ss printed start_failures = 1 (`signoff sim signoff/prescaler.toml divider --corner ss`, extracted prescaler and retimer). State 100 at modulus 5 settled after 5 ring periods as before, but its first pout edge came 126 ps later than on the schematic, so the start deck's 20 ring periods held only two whole periods of 5 after it, and the check needs three. The schematic had passed by 69 ps. The drawn cell carries about twice the estimated wire load (7.1 fF on q3 against 2 fF, and 7.9 fF on ck inside the cell), which makes ck to pout 436 ps at ss against 324 ps. A wider track pitch cut the ck to q3 coupling from 1.78 to 0.64 fF and gained 8 ps, which was not enough. The start decks now run 24 ring periods, and `signoff sim signoff/cindel.toml divider --corner ss` with both cells extracted then gave start_failures = 0, every state settled within 5 ring periods.

Swallow fault lost with the drawn prescaler
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of a6abfb1 the faults check of the main configuration no longer caught the planted swallow-phase fault. Its patch changes the prescaler's schematic, and the benches now simulate the prescaler from its extracted layout, so the divider ran the unchanged cell. The fault stays as a listed miss on the pending list until the same slip is drawn in the layout script as well.

The patch now plants a slip that both files can carry: the swallow flip-flop's merged AND gate (xp2 and xn2) takes q1b, its own output, in place of q3, in circuits/prescaler.spice and layout/prescaler.tcl, and the fault's entry rebuilds the layout with `make layout`. q3b could not stand in the layout, because its track also carries other nets and a gate of q3b on it merges them, which only LVS sees; q1b's track on the same row reaches the swallow gate 0.14 um from the end of mc's, at the metal1 spacing. On a scratch copy with the patch and `make layout`, `signoff run signoff/prescaler.toml --only drc,lvs` passed DRC with no violation and LVS with 43 devices and 6 ports matching, and `signoff sim signoff/cindel.toml divider --corner ss` on the extracted cells printed wrong_periods = 55 of 69 periods (start_failures = 8, fmax_mhz = 470.2), against 0 of 66 in the last CI run of the clean tree.

Divider rows judged as schematic in the prescaler's configuration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same run, signoff/prescaler.toml listed divbuf and counters as cells with no layout, so signoff held divider_extracted as met only on the schematic and failed it, although the prescaler and retimer were extracted. The configuration now lists only the two drawn cells and includes the schematic divbuf and counters as the bench's surroundings.

Noise
-----

V-to-I flicker far over the jitter row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first jitter estimate at ss came to 78.4 ps against the specification's 15 ps (`signoff sim signoff/cindel.toml noise --corner ss`, schematic). The ring gives 6.7 ps, the pump 1.4 ps and the filter resistors 1.8 ps, and the V-to-I and bias give 78.1 ps. Their noise is flicker, and from 100 kHz to 1 MHz 64 % of it comes from out_n_diode (W = 2 um, L = 0.3 um) and 16 % from out_n_copy. One such device sets vbn for all 96 units of the ring's sinks, so its relative current noise becomes the whole ring's, and the ring's frequency follows it. Scratch runs of the bench's V-to-I noise deck on copies of the netlist, with the band and lock voltage of the ss run kept, gave 47.6 ps with out_n_diode, out_n_copy and out_p_diode four times wider and longer, and 40.2 ps with every non-native transistor of the V-to-I four times wider and longer. Area alone does not reach the row. No fix is made yet. The candidates are source degeneration of the starving mirrors or a ring current taken from a reference of far lower relative noise, and either changes the V-to-I and the ring's bias.

Jitter attempts
---------------

Each attempt below changed the circuits in a scratch copy of the tree and ran `signoff sim signoff/cindel.toml noise --corner ss` there, on the schematic. Every run locked on band 0 near 0.97 V with Kvco of 425 to 430 MHz/V, a crossover of 1.27 to 1.29 MHz and 60.8° of phase margin, as the first estimate did, so the figures compare directly with its 78.4 ps.

Sixteen copies of the V-to-I
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every V-to-I device outside the reference amplifier became 16 parallel copies, with Rref and Rt each 16 resistors in parallel. out_n_diode is then 16 units of the ring's sink at 16 times the current, while every node voltage, the current per ring unit and the tuning gain stay as they were, and each device's relative current noise falls by a factor of 4. The estimate came to 21.8 ps, short of the row. The V-to-I and bias gave 20.6 ps, the ring 6.8 ps, the filter resistors 1.8 ps and the pump 1.4 ps, and out_n_diode and out_n_copy still gave 59 % and 15 % of the V-to-I's noise. The free-running L(f) at 1 MHz went from −70.1 to −81.2 dBc/Hz. The V-to-I's own supply power rose from 0.31 to 4.8 mW at tt, from an operating point of the noise bench's V-to-I deck at vtune = 0.9 V, run by hand. The vco bench was not run. The run took 373 CPU-s.

Low-threshold sinks and eight copies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Single diode-connected devices in .noise at ss, run by hand, showed where the flicker could go. At the ring's sink unit (W = 2 um, L = 0.3 um, 27 uA) nfet_01v8_lvt has 17 uV of gate flicker from 100 kHz to 1 MHz against 81 uV for nfet_01v8, and at the V-to-I's nfet mirrors (W = 2 um, L = 1 um) 25 uV against 61 uV. The pfets gave 18 to 23 uV at W = 4 um, L = 1 um in every flavour and at 16 times the gate area, so they had little to gain.

The ring's 96 starving sinks, out_n_diode, out_n_copy, the three tails and the return mirror became nfet_01v8_lvt at their old sizes, and the whole V-to-I, amplifier included, became 8 parallel copies. The amplifier's tail stays nfet_01v8, because it mirrors the bias diode. The estimate came to 13.3 ps, which meets the row. The V-to-I and bias gave 12.2 ps, the ring 4.8 ps (its sinks flicker less too), the filter resistors 1.8 ps and the pump 1.4 ps. The V-to-I's noise is now spread over many devices, with out_n_diode at 27 %, sum_source 11 %, ref_source 10 % and out_n_copy 7 %. The free-running L(f) at 1 MHz is −85.9 dBc/Hz.

The noise bench's starving-gain deck named the sink's inner device nfet_01v8 and could not run on the new ring. In the copy it now takes the model from the ring's netlist.

The band centres moved by under 1 %, and the vco bench held its rows at every corner (table below, where the figures before the change come from the last CI run's results). The eight pair copies load vtune with 72 to 81 fF against 9 to 10 fF before, beside the filter's 0.39 pF C3, and the filter fit of the noise bench does not see it. The runs took 273 CPU-s for the noise bench and 481, 709 and 678 CPU-s for the vco bench at ss, ff and tt.

Low-threshold sinks and twelve copies
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same circuit with 12 copies, and wire loads for a block of three rows, came to 11.4 ps at ss. The V-to-I and bias gave 10.1 ps, the ring 4.8 ps, the filter resistors 1.8 ps and the pump 1.4 ps, and the free-running L(f) at 1 MHz is −87.3 dBc/Hz. The same bench gave 10.9 ps at tt and 8.7 ps at ff. The vco bench held its rows at every corner, and the twelve pair copies load vtune with 108 to 121 fF. The runs took 280, 301 and 331 CPU-s for the noise bench at ss, tt and ff and 821, 839 and 902 CPU-s for the vco bench at ss, tt and ff, three runs at a time.

.. list-table::
   :header-rows: 1

   * - Figure (tt, ss, ff)
     - Limit
     - Before
     - Eight copies
     - Twelve copies
   * - range_low (MHz)
     - at most 560
     - 323.7, 253.1, 424.8
     - 326.5, 253.9, 431.1
     - 326.4, 253.8, 430.9
   * - range_high (MHz)
     - at least 1120
     - 1562.1, 1231.7, 2099.6
     - 1560.8, 1228.6, 2096.1
     - 1561.2, 1229.1, 2096.1
   * - band_overlap (%)
     - at least 1
     - 37.3, 29.4, 45.9
     - 38.11, 30.71, 46.26
     - 38.15, 30.72, 46.30
   * - window_margin (%)
     - at least 0
     - 6.15, 0.88, 5.34
     - 6.44, 0.49, 4.34
     - 6.42, 0.51, 4.36
   * - ring and V-to-I power near 1.12 GHz (mW)
     -
     - 2.08, 1.68, 2.96
     - 4.30, 3.37, 5.89
     - 5.58, 4.35, 7.56
   * - jitter, 10 kHz to 20 MHz (ps)
     - at most 15
     - 78.4 at ss
     - 13.3 at ss
     - 10.9, 11.4, 8.7

Twelve copies moved the model's agreement at ss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The twelve-copy circuit was put into the tree and checked with one bench at a time (`signoff sim signoff/cindel.toml BENCH --corner C`, schematic, extracted prescaler and retimer). The noise bench gave 11.4 ps at ss, clkgate held at ss (shortest pulse 0.466) and the model bench held every row at ss (bandwidth 1.276 to 1.895 MHz, margin 57.9°, relock 1.501 µs, cold start 9.32 µs). The whole PLL drew 8.16 mW at tt. The loop bench at ss, however, gave model_agreement 27.2 % against at most 20 %. Its transistor ring ran at 1113.9 MHz at the preset, 0.55 % below its tuning curve, so the model's curve was moved by 14.2 mV, and the transistor loop then corrected faster than the model (phase error −115 ps after ten cycles against +430 ps). Three scratch copies separated the causes. C3 made smaller by the pairs' added gate load gave 26.9 %, so the load on vtune is not the cause. Low-threshold sinks without the copies gave 17.1 % with a 5.3 mV curve shift. The twelve-copy circuit at tt gave 7.0 % with a 3.7 mV shift. The slow V-to-I's start-up in the loop deck at ss is the likely cause, and it was not confirmed. The circuits went back to the single V-to-I, so jitter stays missed at 78.4 ps in the tree. The next step is to find the offset at ss (longer settling before the loop deck's frequency probe, or the V-to-I's step response) and then adopt the twelve copies with the loop bench rerun at every corner.

Twelve copies adopted with the driven band nodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the ring's band nodes stopped drifting (see Floating band capacitor nodes drifted the ring), the twelve-copy V-to-I went into the tree. The ring's 96 sinks, out_n_diode, out_n_copy, the three tails and the return mirror are nfet_01v8_lvt, and every V-to-I device, amplifier and compensation capacitor included, is one instance with m=12 mult=12 (ref_source m=24), resistors too, so the simulator sees one device for each. The amplifier's tail stays nfet_01v8 as a copy of the bias diode. The block's wire loads are those of twelve 40 um copies in three rows of four. Its input loads vtune with 109 fF at tt, ss and ff with its wire, against 9 fF before, so C3 is now 12 um square (0.295 pF) and the total on vtune stays at the plan's 0.42 pF. The V-to-I's output pole with the ring's gate load is at 200 MHz on vbn and 178 MHz on vbp at ss (scratch .ac of the noise bench's V-to-I deck).

The noise bench (`signoff sim signoff/cindel.toml noise --corner C`, schematic) gives 10.96 ps at ss: the V-to-I and bias 9.63 ps, the ring 4.68 ps, the filter resistors 1.87 ps and the pump 1.39 ps. Of the V-to-I's noise from 100 kHz to 1 MHz, out_n_diode gives 25 %, sum_source and ref_source 10 % each. The free-running L(f) at 1 MHz is −87.7 dBc/Hz. The same bench gives 9.44 ps at tt and 7.93 ps at ff. The whole PLL draws 8.90 mW at tt (power bench), and the ring and V-to-I 6.31 mW near 1.12 GHz (vco bench). The model bench at ss holds the loop rows with the new Kvco and C3: bandwidth 1.246 to 1.770 MHz, phase margin 60.6°, relock 1.526 us, cold start 9.27 us. The loop bench at ss (`signoff sim signoff/cindel.toml loop --corner ss`, schematic with the extracted prescaler and retimer) locked, found the transistor ring at 1117.84 MHz at its 0.867 V preset, moved the model's band 0 curve by 5.0 mV, and gave model_agreement 3.4 % against 27.2 % in the twelve-copy trial above and 16.2 % in the last CI run. Its phase error after ten cycles was +105 ps on transistors and +110 ps in the model. The loop bench was not run at tt or ff.

.. list-table::
   :header-rows: 1

   * - Figure (tt, ss, ff)
     - Limit
     - Before
     - Now
   * - range_low (MHz)
     - at most 560
     - 323.7, 253.1, 424.8
     - 334.9, 258.9, 446.7
   * - range_high (MHz)
     - at least 1120
     - 1562.1, 1231.7, 2099.6
     - 1627.8, 1270.0, 2189.8
   * - band_overlap (%)
     - at least 1
     - 37.3, 29.4, 45.9
     - 29.1, 22.4, 36.6
   * - window_margin (%)
     - at least 0
     - 6.15, 0.88, 5.34
     - 5.09, 5.51, 4.12
   * - margin on counts rounded either way (%)
     - at least 0
     - −1.76 at ss (N = 28, band 0)
     - 3.02, 2.75, 2.33
   * - band 0 and band 15 centres (MHz)
     -
     - 1323.8, 449.8; 1065.9, 336.6; 1741.3, 625.4
     - 1399.1, 451.6; 1114.8, 336.0; 1844.2, 632.8
   * - ring and V-to-I power near 1.12 GHz (mW)
     -
     - 2.08, 1.68, 2.96
     - 6.31, 4.80, 8.43
   * - jitter, 10 kHz to 20 MHz (ps)
     - at most 15
     - 78.4 at ss
     - 9.44, 10.96, 7.93

The noise bench's filter fit measures the filter cell alone, so it reads C3 as the 0.295 pF capacitor (0.344 pF at ss) and leaves out the V-to-I's 109 fF. The model bench's fit does the same. Both fits now add the measured pin loads (see Filter fitted without the pins that load it, under Model).

Loop bench held run and repeats
-------------------------------

Held run cut to the oscillator path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench ran its whole ten-cycle transistor deck a second time with vtune held at the preset, only to read the ring's own frequency change over the ten cycles (ring_change_pct). That held run cost as much as the closed-loop cycles, 481, 476 and 591 CPU-s at tt, ss and ff in the CI run of e2c205c, of 1271 to 1492 CPU-s a corner. The bench now holds vtune on the whole PLL's oscillator path alone: the bias, the V-to-I, the ring and both buffers with the whole PLL's wire loads on their nets, the divider's clock pins as the tuning cell's 26 fF on ck, and the loop deck's inputs, initial ring state, reference and span. The reference drives nothing and only marks the cycles. The detector, pump, filter and divider are left out, so the deck's anchor is not the whole PLL's, and the figures of this run are now named oscillator_anchor_mhz, oscillator_steps and oscillator_cpu_s.

=================================  ====================  ====================  ====================
Figure (loop bench, schematic)     tt, before and now    ss, before and now    ff, before and now
=================================  ====================  ====================  ====================
ring_change_pct                    −0.002, −0.002        +0.001, +0.002        +0.005, +0.003
ring_change_cycle                  10, 9                 2, 2                  1, 8
ring_change_last_pct               −0.002, −0.001        −0.001, −0.000        +0.002, +0.002
held or oscillator anchor (MHz)    1118.484, 1118.531    1117.867, 1117.929    1119.266, 1119.274
held_cpu_s, oscillator_cpu_s       481, 67               476, 89               591, 109
cpu_s of the closed-loop cycles    518, 459              493, 472              588, 664
whole bench, CPU-s                 1312, 775             1271, 849             1492, 1144
=================================  ====================  ====================  ====================

Before is the CI run of e2c205c, and now is `signoff sim signoff/cindel.toml loop --corner C -j 1` on this change, each corner on one core of a machine that other work shared, so compare the held run with the closed-loop run of the same column: it took 15 to 19 % of the closed-loop cycles' CPU, against 93 to 101 % before. Every other figure, agreement_pct (5.7, 5.4 and 6.0 %) among them, is the same as in the CI run. On the CI run's part costs, the bench would take about 910, 890 and 1000 CPU-s at tt, ss and ff in place of 1312, 1271 and 1492.

Divider in the held deck
~~~~~~~~~~~~~~~~~~~~~~~~

The held deck was first cut with the prescaler, counters and retimer behind the divider's buffer, since they load the ring through it. At tt it took 282 CPU-s against 97 s without them, and at ff 312 against 65 s (scratch decks run side by side with other work). It gave the whole PLL's held anchor to within 0.0003 % (1118.487 against 1118.484 MHz at tt, 1119.266 against 1119.266 MHz at ff), but the same per-cycle changes as the deck without the divider to within 0.001 %. The lumped 26 fF shifts the anchor by up to 0.004 % and not the change from it, so the divider was left out. Without and with it, the ff deck read +0.0020 and +0.0024 % in the first cycle where the whole held PLL read +0.0048 %. The part of the whole PLL that gives the rest, the detector, pump and filter working on the bias while vtune is held, was not separated.

Ring change read from the closed loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Reading the ring's change from the closed-loop run against the measured tuning curve would cost no run at all, and the bench already prints it as ring_vs_curve_first_pct and ring_vs_curve_last_pct. In the CI run of e2c205c it read −0.008 to +0.015 % at tt where the held ring moved by −0.001 to −0.002 %, because it also holds the V-to-I's lag behind vtune and any difference in gain between the whole PLL's ring and the tuning cell's curve. It would not tell the reader the same thing, so it was not used for ring_change_pct.

Repeats left in the loop bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Up to its first reference edge the loop run is its probe's deck, so it repeats about 25 ns of the probe's 31 ns. The probe must end before the loop deck is written, because the reference's first edge is placed from the divider's first edge in the probe, so that span stays. The anchor that the bench also read from the probe over the same ring periods gave the same value to the last digit at every corner, and is now read in the loop run alone.

The band search measures the centre of band 0 at vmid, and at ss, where band 0 is the band in use, its nine-point curve measures vmid again. The two differ by 0.12 % (1113.5 against 1114.8 MHz at ss in the CI run of e2c205c), because a staircase level settles from the level before it, so they are not one measurement and neither was cut.

None of the fits (pump currents at the code in use, detector timing, divider delay and ramp, filter values and pin loads) is measured anywhere else in the bench. The detector's 100 ps and 10 ps runs narrow only the near window, which sets the model's near flag and no loop bench figure. They took about 38 s of wall time of the 130 CPU-s of fits at tt (file times of the tt run above). They are not a repeat and were left in.

Clock gate, power and pfdcp bench cost
--------------------------------------

Charge decks at their floor
~~~~~~~~~~~~~~~~~~~~~~~~~~~

To cut the pfdcp bench further, its charge deck was timed with ngspice's rusage on a scratch copy (tt, sample 1, one process alone). Loading and expanding the netlist took 2.0 to 2.7 s, each of the six operating points about 0.67 s (780 iterations of dynamic gmin stepping), and each 77 ns transient about 2 s over 536 accepted and 139 rejected steps, set by the local error at a reltol of 1e-4. The follow deck took 2.2 s, of which 1.3 s was its own netlist. The bench's simulations took 22.5 CPU-s a sample against 31 to 46 CPU-s in the CI run of e2c205c, where eight runs shared the host. Every sample of that run bracketed its zero in the first round, and the search uses all three cycles of each condition, so no round or cycle could be dropped.

Looser step control moved the charge. A trtol of 10 or 14 (default 7) cut the accepted steps of the first condition from 536 to 486 or 450, but moved the net charge of its three cycles by up to 1.5 and 3.3 ps of offset at 40 uA, and a chgtol of 1e-13 cut them to 314 and moved the charge by up to 13 ps. A print step of 20 ps in place of 5 ps and itl4 = 30 left the steps as they were. No gmin setting made the operating point much cheaper: a gminfactor of 3, 5, 30 or 100 took 746, 800, 718 or 1030 iterations, and fixed gmin steps failed and fell back to source stepping (1674 to 1876 iterations). The bench is unchanged.

Clock gate toggles placed in the main deck
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clock gate bench ran the 220 ns power-up twice, once in a period run that measured the ring period after it and once in the main deck, whose ring edges up to the first toggle were the same to 0.0 ps. The main deck now pauses 2 ns before the toggles, a helper places them from the ring period of the 40 ns before, and the deck resumes. Three things went wrong on the way.

The first paused run lost the breakpoints of the altered en and enable sources, because ngspice sets a PWL source's next breakpoint only as it passes the corner before. It took 30402 accepted steps against 30664, and shortest_pulse read 0.4804 against 0.4798 at tt. Both versions of each source now carry a corner 1 ns after the pause, and the run takes 30708 steps.

With that fixed, the period from before the toggles lay within 0.001 % of the ring's over them at tt, so the phases of the 20 toggles sat exactly a bin apart, starting on a bin's edge at 0.20, and two fell into one bin (phase_bins 19 against 20). The first toggle now falls half a bin after a ring edge.

At ss, ngspice reported the pause as "Too many iterations without convergence" in place of "pause requested", and the log check failed the run. Why it picks one note or the other was not found. The transient had resumed from the stop's breakpoint, with its steps cut from 20 ps to 2 ps as at any breakpoint, and its ring edges matched the unpaused CI deck within 0.2 ps up to 225 ns. The power bench's probe, now stopped at the divider's first edge, met the same note at tt. The log check now counts that note as a planned pause where it follows the stop's own line, and still fails on it anywhere else.

The kept bench gives shortest_pulse 0.4798, 0.4665 and 0.4753 at tt, ss and ff against 0.4798, 0.4664 and 0.4753 in the CI run of e2c205c, gated_pulses and missing_pulses 0, 20, 19 and 20 phase bins against 20, 19 and 19, and the same band, vtune and ring frequency within 0.01 MHz (`signoff sim signoff/cindel.toml clkgate --corner C -j 1`). Its simulations took 198 CPU-s at tt against 302 CPU-s for the old bench run just before it on the same loaded host, and about 33,000 accepted steps a corner against 50,000.

Divider bench cost
------------------

Ramp step past the fast corner's edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of e2c205c the divider's ramp at ff took 400 CPU-s for 16,563 accepted steps, 24 ms a step against 13 ms in the walk. Scratch runs of 60 ns of the bench's divider deck at a fixed frequency (word 20, the netlists that `signoff sim signoff/cindel.toml divider` wrote, extracted prescaler and retimer, ngspice's rusage) showed why. At ff and 2 GHz a 40 ps maximum step gave 593 rejected steps beside 2,050 accepted and 27,473 Newton iterations, 30 ps gave 574 rejected and 27,964 iterations, and 25 ps gave 1 rejected and 14,791 iterations. The step control rejects a step that spans one of the fast corner's ring edges and redoes it in small steps. At 800 MHz the same happens (160 rejected at 40 ps, 14,321 iterations against 11,504 at 25 ps). A shorter step still, 20 and 15 ps, cost more again (16,211 and 18,430 iterations).

The other corners have slower edges. At tt and 2 GHz, 40 ps gave 9,699 iterations (210 rejected), 33 ps 11,316, 25 ps 12,193 and 50 ps 10,377, and at 600 MHz 50 ps saved 9 % against 40 ps, so the tt ramp keeps 40 ps. At ss, 55 ps took 6,463 iterations at 1.35 GHz against 7,544 at 40 ps, and 60 ps took 4,902 at 600 MHz against 6,499. The ramp now steps at 25 ps at ff, 40 ps at tt and 55 ps at ss. The start decks step 22 times a ring period as the walk does, in place of 20 ps, which cut a deck of four cases at tt from 3,659 to 2,828 iterations.

Device bypass in the walk and ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Device bypass moved the ring's frequency in the vco bench (see Cheaper tuning decks moved the curves), because an oscillator carries each small error on. The divider's decks are driven by the stimulus and carry nothing on. In the same 60 ns runs, `.option bypass=1` left the Newton iterations and accepted steps as they were (10,021 and 1,988 at tt) and cut the user time from 21.2 to 18.1 and 19.8 s at tt (two runs each, one after the other), from 18.6 to 15.8 s at ss and from 36.4 to 24.4 s at ff. Every edge of ck, pout, ph, tc and fb after the first 2 ns stayed within 0.03 ps at ff. Near the operating point it did move the start. At ff, fb crossed the threshold at 0.04 ns, which the first-load search would have taken as the first feedback edge, and in the run at ss the prescaler fell into its cycle two ring periods later. The search now skips a feedback crossing that no prescaler edge led, and the walk and ramp decks, with their start runs, bypass devices. The setup and start decks do not, because their latches resolve near balance.

Cuts that were dropped
~~~~~~~~~~~~~~~~~~~~~~

Each run that finds the first load (walk_start, ramp_start) simulates the 45 ring periods that the walk or ramp then simulates again. Stopping it at the first feedback edge with ngspice's `stop when` and `resume` ran, but the log then held "doAnalyses: Too many iterations without convergence" at the pause, which the runner's log check takes as a failed run, so the start runs keep their fixed length. A looser reltol did not help: 60 ns of the tt walk took 10,021 Newton iterations at the default, 9,926 at 2e-3 and 9,796 at 4e-3, all at the walk's step with no rejection, so the tolerances stay.

Swallow fault rerun the whole divider bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted swallow slip named the divider row, so the faults check reran the divider bench at tt, ss and ff, about 1,540 CPU-s and 860 s of wall time in the CI run of e2c205c, for a slip that any period at modulus 5 shows. The modulus bench now checks the prescaler alone. It clocks the extracted prescaler through divbuf at the top of the divider's ramp (1.35 GHz at ss, 2 GHz at tt and ff), starts it by .ic just after a sampling edge, drives mc with the moduli that the counters ask for at N = 14 to 28 and then 15, 15 and 14 (runs of one to three and eight fives, and of one to ten fours), and judges each pout edge by the ring edge it follows. The row prescaler_modulus holds it to no wrong period, and the fault now names that row. On the tree, `signoff sim signoff/cindel.toml modulus --corner C` judged 84 periods, 31 of them at modulus 5, with none wrong at tt, ss and ff, in 13, 13 and 21 CPU-s. On a copy with the patch applied and `make layout` run, it found 89 of 91 periods wrong at every corner.

Divider bench after the cuts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the corner's ramp step, the walk's step in the start decks and bypass in the walk and ramp, `signoff sim signoff/cindel.toml divider --corner C` (extracted prescaler and retimer, schematic divbuf and counters) printed every figure as the CI run of e2c205c did, but for retime_slack_ps at ss (420.8 against 420.7) and load_margin_ns at tt (3.43 against 3.44). At tt bypass moved the counters' first load from 19.49 to 16.82 ns in the walk and from 57.81 to 50.95 ns in the ramp, and every period still counted right. Other runs shared the machine, with a load of 4 to 9 on 8 cores, so the CPU seconds below compare only roughly. The setup and start stages, which changed least, took about what they took in CI.

=======  =====================================  =====================================
Corner   CI run of e2c205c, CPU-s               After the cuts, CPU-s
         (walk, ramp, setup, start, total)      (walk, ramp, setup, start, total)
=======  =====================================  =====================================
tt       159, 170, 22, 41, 436                  134, 164, 24, 39, 410
ss       159, 203, 29, 41, 433                  130, 132, 27, 31, 319
ff       204, 400, 23, 44, 672                  175, 280, 23, 43, 521
=======  =====================================  =====================================

The ramp took 14,275, 13,943 and 22,681 accepted steps at tt, ss and ff, against 14,320, 18,646 and 16,563 before.

Tuning and fit cost
-------------------

The CI run of commit e2c205c took 65 minutes and 321 CPU-minutes. The vco bench took 813, 702 and 887 CPU-s at tt, ss and ff and the model bench 746, 569 and 853 CPU-s, and the model bench runs again at every corner for the pump fault. The notes below compare each cut with the command logs and tables of that run, one bench at one corner at a time (`signoff sim signoff/cindel.toml BENCH --corner C`, schematic with the extracted prescaler and retimer). CPU seconds moved by up to a third between identical decks while other runs shared the machine, so the notes give accepted steps beside them.

Three-level staircase read high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vco bench's rows need each band only at vtune 0.45 V, vmid and vdd − 0.45 V, so each band's deck first stepped vtune through those three levels in one staircase, with the holds and time step of the nine-level decks. After each 0.45 V step the ring settled too slowly for the level's hold, and the vmid and top levels read 0.10 to 0.26 % above the nine-level curves at tt and ff (bands 0 to 6, printed to 1 MHz), against the 0.15 % allowed. Band 2 at tt rose to 1125 MHz within four periods of the step and was still at 1124 MHz ten periods later. The step couples into vmid, which settles with a time constant of about 19 ns (see Ring overshoot after a vtune step). The runs were stopped after band 6 and the staircase was dropped.

Tuning levels read from rest
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each of the three levels now runs as its own transient from its own operating point, three transients in one deck a band, with the time step sized for the band's top level as before. The ring settles within three periods of its start, as the drift decks showed. The first level, which the staircase also started from rest, reads as it did within 0.002 %. The vmid and top levels read 0.05 to 0.19 % below the nine-level staircase at tt and ff, the fast bands most, because every 0.11 V step of the staircase left the ring a little fast for the next level. Three readings of the CI run of e2c205c agree with the new ones. Held at vmid from rest in the drift decks, band 2 at tt ran at 1120.46 MHz from 20 to 40 ns and from 250 to 300 ns against its staircase centre of 1122.39 MHz, and band 0 at ss at 1112.50 MHz against 1114.79 MHz. The supply deck at the lock voltage, also started from rest, read band 2 at tt at 1118.44 MHz where the staircase curve put 1120 MHz, and reads 1120.02 MHz at the new lock voltage.

The figures that follow from the curves moved by as much, more than the 0.15 % allowed for a cut at a few points: centre_b1 at tt by −0.15 %, the top of band 1 at ff by −0.19 %. They are kept, because the new readings are the settled frequencies and the old ones carried the staircase's error, and the table below gives every row's figure before and after. The model bench's fits keep the nine-level staircase, since the model and loop benches' figures rest on it. Their curves were not compared with levels from rest, but the same staircase should read them high in the same way.

Slopes and lock voltages from fewer points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

kvco_bN is now the least-squares slope of a band's three points, which is the slope between its ends. On the nine-point curves of the CI run of e2c205c this reads 0.20 to 0.67 % below the nine-point slope at tt, ss and ff, as the band's gain falls towards its top, and the settled levels take it a further 0.3 to 0.4 % lower. No row and no other bench reads kvco_bN, since the model and loop benches fit their own nine-point curves. A slope from the three points stays outside the 0.15 % allowed for the points themselves, so the figure's new meaning is written beside it in the bench.

A band that reaches 1.12 GHz between its ends gets the two of the nine levels around its crossing, found from a parabola through its three points, and lock_bN_v is interpolated between them as the nine-point curve gave it. On the CI run's curves the parabola put each crossing within 3 mV of the nine-point one, inside the right pair of levels for all 12 crossings at tt, ss and ff, and the bench steps to the next pair where a measured level shows otherwise. At tt the lock voltages came out as in a run of all nine levels from rest, 0.480, 0.749, 0.898 and 1.201 V against 0.479, 0.745, 0.896 and 1.197 V from the staircase.

Coarser drift decks
~~~~~~~~~~~~~~~~~~~

The drift decks hold band 0 and the band nearest 1.12 GHz for 300 ns at 50 steps a ring period. A copy of the tt deck of band 0 at 25 steps a period read the ring 0.40 % low in both windows alike and its drift as +0.0000 % against +0.0002 % at 50 steps, for 66 CPU-s against 100 CPU-s (ngspice alone, one other run beside it). In the bench at ff, however, band 5 at 25 steps wandered by 0.01 % between 20 ns windows, 1114.62 MHz from 20 to 40 ns and 1114.52 MHz after, and drift_pct read 0.010 % against 0.000 % at 50 steps, where the row allows 0.05 %. At 35 steps a copy of that deck held 1115.831 MHz in every window and a copy of band 0's tt deck drifted −0.0001 %, but 35 steps was not tried at ss or on band 0 at ff, so the decks keep 50 steps a period.

Detector window in fewer cycles
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's detector fit swept the near window's offset in 400 ps steps, then narrowed each side with three offsets 100 ps apart and nine 10 ps apart, 24 cycles after the coarse sweep. A run of four offsets 20 ps apart and one lone offset at 10 ps took 16 cycles, but put the lagging side at 915 ps against 925 ps at tt and at 1285 ps against 1295 ps at ss, because a cycle's flag follows the offset of the cycle before it, and the lone 10 ps offsets followed offsets on the other side. The fit now narrows with one offset 50 ps from each side's edge and then four 10 ps apart, also 16 cycles, where each 10 ps offset follows its neighbour as before.

Curves for bands that hold no ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's fits measured a nine-point curve for every band whose centre, moved by 1 % either way, lies in a window that holds a ratio, since the centre decks and the curves' middle points may differ. They differed by at most 0.084 % at tt, ss and ff in the CI run of e2c205c, and the 1 % guard had measured curves for band 12 at tt (525.2 MHz) and band 3 at ff (1326 MHz), whose windows hold no ratio, so that the model used those curves only at vmid. The guard is now 0.3 %. The model bench measures 11 curves at tt and 12 at ff in place of 12 and 13, and every figure at tt and ss is as in the CI run. At ff band 4 is now the first curve, sized from its centre in place of band 3's curve, and its points moved by up to 1 MHz, as did those of bands 14 and 15. One relock case at ff took a reference cycle longer (0.676 against 0.651 us, the worst stays 0.751 us), coldstart_us went from 9.771 to 9.796 us, one reference cycle, and spur_dbc from −71.07 to −71.09 dBc.

The centres are still measured in the centre decks for every band and again as the middle level of the curves of the bands that can hold a ratio. In the CI run of e2c205c a centre cost about 6 CPU-s in a band-stepping deck and a nine-point curve about 26 CPU-s, and which bands need a curve is known only from their centres. Finding them from the curves instead would measure a curve for the first band outside the windows at each end and size the first curve from a guess, which by those costs would take about as much as the centres it saves. This was not run, and the centres stay as they are.

Figures and cost after these cuts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vco and model benches at tt, ss and ff on the code after these notes gave the figures below (`signoff sim signoff/cindel.toml vco --corner C` and `model --corner C`, schematic with the extracted prescaler and retimer, two runs at a time with other work sharing the machine). The accepted steps count every transistor deck of the vco bench and the model's transistor fits (centres, curves, detector, divider and ripple). CPU seconds rose for the same decks with the machine's load: the model bench's decks at tt took 638 CPU-s in one run and 805 CPU-s in another with only the detector's three runs changed.

.. list-table::
   :header-rows: 1

   * - Figure (tt, ss, ff)
     - Limit
     - CI run of e2c205c
     - Now
   * - range_low (MHz)
     - at most 560
     - 334.90, 258.93, 446.71
     - 334.90, 258.93, 446.71
   * - range_high (MHz)
     - at least 1120
     - 1627.81, 1269.96, 2189.82
     - 1626.02, 1268.50, 2187.81
   * - band_overlap (%)
     - at least 1
     - 29.10, 22.40, 36.64
     - 28.88, 22.22, 36.37
   * - window_margin (%)
     - at least 0
     - 4.58, 2.69, 1.75
     - 4.58, 2.69, 1.75
   * - ring_drift (%)
     - at most 0.05
     - 0.001, 0.001, 0.000
     - 0.000, 0.000, 0.000
   * - supply band at its lock voltage (MHz)
     -
     - 1118.44, 1118.18, 1118.55
     - 1120.02, 1119.60, 1119.91
   * - its lock voltage (V)
     -
     - 0.896, 0.867, 0.948
     - 0.898, 0.870, 0.951
   * - bandwidth (MHz)
     - 1 to 3
     - 1.529–1.810, 1.236–1.748, 1.761–2.081
     - 1.529–1.810, 1.236–1.748, 1.761–2.081
   * - phase_margin (deg)
     - at least 50
     - 57.70, 58.11, 55.59
     - 57.70, 58.11, 55.59
   * - relock (us)
     - at most 2
     - 1.076, 1.501, 0.751
     - 1.076, 1.501, 0.751
   * - cold_start (us)
     - at most 12
     - 9.771, 9.621, 9.771
     - 9.771, 9.621, 9.796
   * - reference_spur (dBc)
     - at most −40
     - −78.24, −88.89, −71.07
     - −78.24, −88.89, −71.09
   * - vco bench, accepted steps
     -
     - 156,305, 131,777, 167,854
     - 88,725, 61,832, 102,008
   * - vco bench, CPU-s
     -
     - 813, 702, 887
     - 548, 377, 604
   * - model fits, accepted transistor steps
     -
     - 105,194, 80,880, 116,163
     - 97,410, 78,766, 108,307
   * - model bench, CPU-s
     -
     - 746, 569, 853
     - 805, 673, 1009

The largest part of the vco bench at tt and ff is now its drift decks, 37,842 and 44,998 steps, against 47,461 and 53,489 for all its tuning decks. The model bench's is set by its nine-point curves, about 5,400 steps a band, which the bandwidth rows need, and by the centre decks; neither was cut here, so the model bench stays far over the plan's 10 CPU-minutes.

Pump code
---------

Crossover under 1 MHz with slow transistors and low R and C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The crossing runs of the model bench on the circuits of commit e2c205c (`signoff sim crossings/cindel.toml model --corner C`) gave a least crossover of 0.968 MHz at slow_low_rc (ss, 1.71 V, 125 °C, low R and C), 3.2 % under bandwidth_low. It fell at N = 25 in band 4 with code 21 and vtune at 0.979 V, where Kvco is only 262 MHz/V because the V-to-I compresses at 1.71 V and 125 °C, and R1 is low there too. The pump code round(640·N/M) corrects for the band's frequency, not for these. Over tt, ss, ff and the four crossings the crossover ran from 0.968 to 2.392 MHz, a spread of 2.47 that fits inside the specification's 1 to 3 MHz, but its geometric centre sat at 1.52 MHz against the range's 1.73 MHz.

The logic now sets ICP = round(704·N/M), which is 22 at a band's centre in place of 20, and so raises every pump current by 10 %. The pump divider computes floor((1408·N + M)/2M). The codes inside the window now run from 19 to 23, far from the saturation at 31, and the model bench measures the pump at those five codes and its ripple at code 23. The phase margin sets how far the constant can go, because at fast_high_rc (ff, 1.89 V, −40 °C, high R and C) the highest crossover moves toward the C2 and R3·C3 poles and the half-period sampling delay. With 704 it leaves 51.7° there. The next whole code at the centre, 23 (736), raises the currents by 15 % and was not run.

The table compares the model bench on commit 36c539f (`signoff sim signoff/cindel.toml model --corner C` at tt, ss and ff, and through the crossings' configuration at the rest) with the CI run of commit e2c205c at tt, ss and ff and with the crossing runs of the same circuits at the rest, whose output is not kept in the tree. A crossing's margin before is the lesser of the margins at its least and greatest crossovers, since those runs gave no other. The new runs simulate the prescaler and retimer from their extraction and the other blocks as schematics, as the CI run does. The worst reference spur is now −78.4, −93.3 and −72.1 dBc at tt, ss and ff, from the ripple at code 23 where the CI run measured it at code 22, so it does not compare directly.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least crossover (MHz), before and now
     - Greatest crossover (MHz), before and now
     - Least phase margin (°), before and now
     - Relock, cold start (µs) now
   * - tt
     - 1.529, 1.668
     - 1.810, 2.006
     - 57.70, 56.90
     - 1.051, 9.721
   * - ss
     - 1.236, 1.349
     - 1.748, 1.867
     - 58.11, 57.30
     - 1.476, 9.546
   * - ff
     - 1.761, 1.919
     - 2.081, 2.278
     - 55.59, 55.07
     - 0.751, 9.746
   * - slow_cold
     - 1.330, 1.446
     - 1.628, 1.785
     - 59.0, 58.18
     - 1.350, 9.896
   * - fast_hot_low
     - 1.330, 1.440
     - 1.794, 1.975
     - 55.6, 56.10
     - 0.826, 9.746
   * - slow_low_rc
     - 0.968, 1.042
     - 1.426, 1.497
     - 51.8, 52.88
     - 1.276, 9.796
   * - fast_high_rc
     - 2.120, 2.230
     - 2.392, 2.633
     - 53.7, 51.70
     - 1.276, 9.971

Over every corner the crossover now runs from 1.042 to 2.633 MHz, with its geometric centre at 1.66 MHz, 4.2 % above bandwidth_low and 12 % under bandwidth_high. Relock at tt, ss and ff moved from 1.076, 1.501 and 0.751 µs to 1.051, 1.476 and 0.751 µs, and cold start from 9.771, 9.621 and 9.771 µs to 9.721, 9.546 and 9.746 µs, so relock_fast stays missed at tt and ss. At slow_low_rc the pair N = 25 in band 1 lies inside the window, but its curve cannot lock there, as the bench reports under unreachable_pairs. The pump code does not move that.

The other benches ran on the same commit. The loop bench at tt (`signoff sim signoff/cindel.toml loop --corner tt`, transistors with the schematic blocks) locked on band 2 with code 22 and gave model_agreement 5.4 % against 5.7 %. The noise bench at ss (schematic, an estimate from the impulse sensitivity and device noise) gave 10.71 ps of jitter against 11.19 ps, at a crossover of 1.353 MHz and 60.0° of margin. The logic bench passed its 11 cases and 58 checks, and locked N = 14 and 28 with codes 22 and 23. The runs took 860, 658 and 972 CPU-s for the model bench at tt, ss and ff, 663, 828, 845 and 872 CPU-s at slow_cold, fast_hot_low, slow_low_rc and fast_high_rc, 1429 CPU-s for the loop bench, 448 for the noise bench and 444 for the logic bench.

Model bench in a pool of three
------------------------------

The model bench now runs its simulations through a pool of three, each ngspice on one thread. The tuning chain stays in order in one part, because each band's deck is sized from the band measured before it. The pump currents, detector timing, divider delay, filter and pump ripple run beside it. The divider's ramp waits for the curves, because its top comes from the fastest band, and the behavioural decks read its highest frequency. The relock and cold start runs then share the pool.

The wall time did not fall to half. At tt the bench took 13 min 49 s one run after another and 8 min 17 s in the pool, with every deck and every waveform table byte for byte the same (`signoff sim signoff/cindel.toml model --corner tt`, 59 decks compared, other work sharing the machine). The tuning chain alone took 406 s of the 492 s that the bench reported, and the ramp added 29 s after it. At ff the pool run took 12 min 3 s, 640 s of it in the chain. A shorter bench needs a shorter chain, which the notes under Tuning and fit cost tried. The ramp could start on a guess of its top and be checked against the curves, which would save about 30 s. That was not tried.

CI time
-------

Run order left the longest benches last
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The benches in signoff/cindel.toml are now listed longest first, but in the clean-clone CI run of commit 85a63e7 the spec check still started the vco, divider and 60 pfdcp runs first and the model and loop benches only about 12 minutes in, as the file times of the run folders show. Under the load of the other runs the model took 594 to 844 s and the loop about 14 minutes at each corner, so the spec check ended at 1667 s. The faults check then took 871 s, because the pump fault reruns the model bench at three corners two at a time. CI took 2569 s and 252 CPU-minutes in all, against 3877 s and 321 CPU-minutes before the cuts and an aim of 30 minutes and 200 CPU-minutes, so the item stands on the pending list as ci-cost.

The CPU that is left is mostly the loop bench's ten transistor cycles, about 500 CPU-s a corner at 50 steps a ring period (see Coarser step moved the ring's frequency, above, for why the step stays), the model's nine-point curves, counted twice since the pump fault reruns them, the 60 pfdcp samples at their floor, and the divider bench, which both configurations run. The CPU-s of each part also rose under load: a pfdcp sample took 22.5 CPU-s on a quiet machine and 31 to 46 CPU-s in CI.

Logic flow
----------

Tie cell padding named by its Liberty cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first flow/padding.tcl passed [get_lib_cells */sky130_fd_sc_hd__conb_1] to set_placement_padding -masters, and detailed placement stopped with DPL-0039, because -masters takes the names of LEF masters and not Liberty cells. It now names sky130_fd_sc_hd__conb_1 directly.

Asynchronous inputs untimed
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first constraints bounded near and rst_n with set_max_delay from the port and gave them no input delay. OpenSTA starts no path at an input without a clock, so check_setup still listed near_crossing.first_stage as an unconstrained endpoint and the bound timed nothing. Both inputs now have an input delay of 0 on clk_ref, which only gives the paths a start, and the bounds of 10 ns replace their checks.

Clocks without a common period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With fb at its exact shortest period of 6.39 ns, every report warned that clk_ref and fb have no common period (STA-1010). fb is now 6.25 ns, a quarter of the reference period and 2.3 % shorter than the fastest ring allows.

Half-cycle read path
~~~~~~~~~~~~~~~~~~~~

The first routed run, with no setup margin in the repair and fb at 6.39 ns, gave 0.157 ns of setup slack at the slow corner and 0.170 ns of hold slack at the fast corner (flow/run.py on the flow files of commit c22b196 before those two changes). The worst path runs from the ratio walker's falling-edge code register through the read multiplexer to reg_read_data, so it has 12.5 ns less the 10 ns output budget. A setup margin of 0.3 ns in the repair did not move it: the repair after the clock tree stopped at 0.162 ns with RSZ-0062, unable to repair further, and the routed design gave 0.161 ns (flow bench on commit c22b196). Reading ICP from the ratio walker's rising-edge copy of the code would give the path a whole period, and a register that samples reg_read_data on the rising edge would read the same value. That change was not made, since it needs the logic bench and its fault to be run again.

Routing time
~~~~~~~~~~~~

The flow takes 818 s and 1373 CPU-s on two cores for a block of 2349 cells, and routing takes 674 s of it. Pin access alone took 154 s of wall time and 300 CPU-s in global routing and 147 s and 291 CPU-s again at the start of detailed routing, and detailed routing needed seven passes from 904 violations to none. No setting that shortens either was tried.

Relock assist
-------------

Full packet after the load
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first assist drove a packet of the whole computed charge, C·fref/(Kvco·Icp) rounded to half reference cycles (7 half cycles at a new ratio of 14 down to 3 at 28), from the first rising reference edge after the counters load the new ratio. On the model, with the block fits measured at tt and at ss and every relock case of the model bench, the worst relock rose from 1.051 to 1.176 µs at tt and from 1.476 to 1.576 µs at ss. These were design runs outside CI, on the part-relock working tree before commit e7b0e70, with the packet scheduled by model/assist.py. The peak phase error after the load rose from about 3 ns to 5 to 12 ns.

The packet's current passes through R1. While it flows, vtune sits Icp·R1 above the voltage on C1, and the ring gains Kvco·R1·Q = R1·C·fref, about 15 ring periods, on top of the charge that moves its frequency. At the divider that is 15/N of a reference period, 13 to 27 ns. An unassisted step delivers the same charge through the same R1, but spread over the time that the phase lags, so the two cancel. The loop cuts the packet's advance to the peak above, and the filter's zero, R1·C1 = 0.375 µs, then brings it inside the 250 ps window more slowly than the unassisted error of 3 ns. A packet short against R1·C1 cannot avoid this, whatever its timing, since the advance is R1 times the charge, and only a charge spread over about R1·C1 lets the lag cancel it, which is what the loop does unaided.

Whole cycles gave 1.151 µs at tt and 1.551 µs at ss in the same runs, one reference cycle less at each corner, so the walker rounds to whole cycles, 3 for a new ratio of 14 to 18 and 2 for 19 to 28.

Start of the packet
~~~~~~~~~~~~~~~~~~~

Starting the packet earlier or later did not help. For the steps 28 to 27 and 27 to 28 in band 2 and 21 to 22 in band 4 at tt, relock took 0.901, 0.901 and 0.951 µs without a packet. With a packet of the half-cycle rule it took 1.025, 0.976 and 1.026 µs from the falling edge that presents the ratio, 12 ns before the load, to the second rising edge after the load, and then rose with the start, to 1.101, 1.001 and 1.076 µs when the packet started 6 reference cycles after the load. A packet that began a reference cycle before the ratio changed, so that it straddled the load, gave 1.133 µs for 14 to 15 in band 10, against 1.126 µs from the edge after the load and 1.051 µs without a packet.

Less and more charge
~~~~~~~~~~~~~~~~~~~~

A quarter, a half and twice the charge from the edge after the load did not help either. 14 to 15 in band 10 took 1.076, 1.101 and 1.226 µs against 1.051 µs without a packet, 28 to 27 took 0.926, 0.976 and 1.151 µs against 0.901 µs, and 21 to 22 took 0.976, 1.001 and 1.101 µs against 0.951 µs (tt, same design runs). A quarter of the charge lowered the peak phase error of 28 to 27 from 2.77 to 2.27 ns, but the tail still ended later.

A packet that moved only C1's voltage would need the charge to bypass R1, for example a switch across R1 for the packet's length, or a force input at the zero node. Both change the transistor filter or pump, which this mode was not to touch, and were not tried. The assist stays in the logic, off by default, with its measured figures in the datasheet (section Relock assist).

Half-cycle read path repaired
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The read multiplexer now takes the automatic pump code from the ratio walker's rising-edge copy (section Half-cycle read path under Logic flow above), and so does the ICP register while it tracks the logic. The flow bench on commit 0e881da gave 0.529 ns of setup slack at the slow corner in place of 0.161 ns. The worst setup path now runs from the falling-edge code register to the icp output, which must change on the falling edge with the ratio. The logic bench and the logic's unit testbench pass with the change. The fault run of the logic bench (tests/faults/logic_band_direction.patch) was not repeated.

Clock buffer edge
-----------------

In the CI run of commit 85a63e7, clk_out rose in 101.1 ps at ss (20 to 80 %, vco bench, schematic) against under 100 ps, since the gate's NAND, with its series nfet pair, replaced the second inverter of the taper. The scratch runs below are copies of the vco bench's supply deck at the corner's lock point from the CI run of 85a63e7, with the buffer swapped and nothing else changed. They reproduce that run's clkbuf figures within 0.4 ps and 3 µW.

Wider last pfet alone moved the duty cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A last pfet of 31 um in place of 27.5 um gave a rise of 92.7 ps at ss, but the duty cycle rose from 53.3 % to 54.4 %, within 0.6 % of its limit, and the buffer drew 21 µW more at ss. At 30 um the buffer drew 1.517 mW at tt against 1.501 mW and the plan's 1.5 mW. The stronger pull-up alone lengthens the high part of each clk_out period, and the wider gate slows second's rise, 88 ps at ss before. This was dropped for the resize below.

First resize over the power budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The NAND's gate nfet went from 6 to 12 um, since open is static while the clock runs, so its gate costs no clock power. Its clock nfet went from 6 to 4 um, which takes load off first_n and brings the duty cycle down, and the last pfet went to 30 um. On commit 42f0737 the vco bench at ss gave a rise of 93.9 ps, a fall of 94.7 ps and a duty cycle of 52.24 %, but at tt the buffer drew 1.503 mW against 1.501 mW before (`signoff sim signoff/cindel.toml vco --corner ss` and tt). The clock nfet now goes to 3.5 um and the NAND's pfet from 7 to 6.5 um, which unloads first_n further, and the last pfet to 30.5 um.

The table compares the vco and clkgate benches on commit b5f84b1 (`signoff sim signoff/cindel.toml vco --corner C` and clkgate, schematic) with the CI run of 85a63e7. The receivers that face the ring are unchanged, yet the ring's band 0 centre moved by −0.03 % at each corner, most likely through the receiver's gate-drain capacitance, since first_n now drives 10 um of gate in place of 13 um. fmin and fmax moved by at most 0.03 %, the least overlap by 0.01 points, and the least window margin did not move at the printed digits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before and now
     - ss, before and now
     - ff, before and now
   * - clkbuf power into 250 fF (mW)
     - 1.501, 1.496
     - 1.372, 1.369
     - 1.646, 1.638
   * - clk_out rise, 20 to 80 % (ps)
     - 86.6, 79.8
     - 101.1, 94.0
     - 72.5, 67.1
   * - clk_out fall, 80 to 20 % (ps)
     - 73.4, 74.5
     - 94.5, 95.8
     - 54.7, 55.7
   * - clk_out duty cycle (%)
     - 51.94, 51.07
     - 53.26, 52.00
     - 51.20, 49.77
   * - band 0 centre at vmid (MHz)
     - 1397.90, 1397.53
     - 1113.61, 1113.32
     - 1843.10, 1842.58
   * - least window margin (%)
     - 4.58, 4.58
     - 2.69, 2.69
     - 1.75, 1.75
   * - shortest clk_out pulse (share of a ring period)
     - 0.4798, 0.4888
     - 0.4665, 0.4793
     - 0.4753, 0.4851

Every clkgate run gave no pulse while gated and no missing pulse. The power bench at tt on the same commit gave 9.639 mW for the whole PLL against 9.645 mW.

Pump power attempts
-------------------

The plan gives pump, detector and bias 0.5 mW at tt near 1.12 GHz. The whole PLL drew 9.645 mW in the CI run of commit 85a63e7, and pump, detector and bias about 1.31 mW of it. Each attempt below had to keep every row that these blocks carry: static_phase_error at every corner (20 samples), dummy_follow, up and down mismatch under 2 % and leakage under 1 nA at 125 °C, the bias settled within 1 µs, and the model bench's rows.

Where the current went
~~~~~~~~~~~~~~~~~~~~~~

An operating point of bias and pump at tt, code 22 and vcp = 0.898 V, held by a source, with both pump sources steered to the dummy node, gave each branch below. The detector draws almost nothing at rest, so its figure is the mean over 100 ns of a 40 MHz transient at zero offset with the pump beside it, which gave the same means for bias and pump. Both are scratch decks of the three cells with the corner's models.

.. list-table::
   :header-rows: 1

   * - Branch at tt, code 22
     - Before (µA)
     - Attempt 2 (µA)
   * - bias core, start-up, V/R amplifier and reference
     - 38.7
     - 38.7
   * - bias vmid divider
     - 43.8
     - 43.8
   * - bias iref_cp to the pump
     - 19.9
     - 9.9
   * - pump up reference diode
     - 9.9
     - 9.9
   * - pump main up array (22 units)
     - 43.3
     - 43.3
   * - pump replica up array
     - 43.3 (22 units)
     - 7.9 (4 units)
   * - pump amplifier bias references
     - 37.0
     - 6.2
   * - dummy driver folding sources
     - 430.5
     - 17.8
   * - dummy driver output stage and its bias
     - none
     - 35.2
   * - replica amplifier folding sources
     - 17.7
     - 10.8
   * - detector, switching at 40 MHz
     - 46.0
     - 46.0
   * - total, at 1.8 V
     - 730.0 (1.314 mW)
     - 269.4 (0.485 mW)

The dummy driver took 449 µA of the 730. Its error while a long pulse steers one source to vcp is the pump current over its transconductance, so at code 23 a folded cascode needs at least about 90 µA of tail even in weak inversion to stay within 35 mV, and its folding sources must carry the tail and the output current beside it, about 180 µA at least. Without any driver the rest drew 281 µA (0.506 mW), so no sizing of a class-A driver reaches the budget.

Attempt 1, class-AB dummy driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The driver became a folded-cascode first stage with a 10 µA tail and the replica amplifier's folding bias, driving a pfet and an nfet output whose gates a floating pair holds apart. Each floating device has a bias stack that copies one output unit and one floating device, so the outputs carried about 24 µA at rest at tt, and either output can carry many times that when the first stage pulls its gate. The floating pfet is a low-threshold device, because two pfet_01v8 thresholds in one stack did not fit under vdd. The stack's sink went into triode, the outputs rested at about 8 µA, and the node fell 137 mV from vcp at tt. Miller capacitors of 1.5 pF with 7.6 kΩ zero resistors tie both gates to the dummy node, so a load step turns the output on at once. The other changes were a replica of four fixed units in place of a copy of the whole array (the replica sets down_bias so that a down unit equals an up unit at vcp, which holds at every code), bias references for the amplifiers at a quarter of a unit, a replica amplifier at half its current, and iref_cp of 10 µA in place of 20 µA.

The follow row set the output stage. In scratch runs of the follow deck without mismatch, about 22 µA at rest left 49 mV at tt, and output devices 0.35 µm long in place of 0.5 µm, with an 8.5 pF dummy capacitor in place of 4 pF, left 33.4, 31.6 and 34.4 mV at tt, ss and ff. Output devices 0.15 µm long lost control of the rest current (44 to 188 µA over the corners and the control range). Smaller Miller capacitors made the follow worse, because they carry the fast part of the response.

`signoff sim signoff/cindel.toml pfdcp --corner ss -j 2` on commit 0472634 gave a static phase error of −77.6 to 78.0 ps as mean ± 3σ (σ 25.9 ps) against −53.1 to 70.0 ps before, and dummy_follow of 27.2 to 37.8 mV. It took 533 CPU-s. Over the same 20 samples the dummy node's offset rose from 0.9 to 1.5 mV rms (operating points at 0.45 and 1.26 V on scratch copies), because the folding sources and loads were now small devices of a few µA. The attempt lost 8 ps of margin at ss, so it was not run at tt and ff, and the next attempt took up the offset.

Attempt 2, larger first-stage devices (kept)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The dummy driver's folding sources became four devices of 8 µm by 8 µm and its mirror loads four of 4 µm by 8 µm, sixteen times the area at the same current. The outputs rest at 29 µA at tt. The dummy offset fell back to 0.9 to 1.0 mV rms in the same samples, with a mean of +0.5 mV and no drift across the control range (it was +0.8 mV at 0.45 V and −1.7 mV at 1.26 V before). Each run below is `signoff sim signoff/cindel.toml BENCH --corner C -j 2` on commit e8374f0, with its CPU from /usr/bin/time.

.. list-table::
   :header-rows: 1

   * - Row
     - ss
     - tt
     - ff
   * - static_phase_error, mean ± 3σ of 20 samples (ps), before
     - −53.1 to 70.0
     - −48.3 to 66.8
     - −51.2 to 52.9
   * - static_phase_error, attempt 2
     - −62.6 to 59.4 (σ 20.3)
     - −66.3 to 65.9 (σ 22.0)
     - −58.8 to 52.0 (σ 18.5)
   * - dummy_follow, worst sample (mV), before
     - 34.4
     - 38.6
     - 44.3
   * - dummy_follow, attempt 2
     - 35.4
     - 37.9
     - 41.5
   * - pfdcp bench CPU (s)
     - 557
     - 634
     - 694

The power bench at tt gave 8.813 mW for the whole PLL against 9.645 mW before, 0.832 mW less, which puts pump, detector and bias at about 0.48 mW in the whole PLL (274 CPU-s). The scratch split above gives 0.485 mW.

The model bench at ss (578 CPU-s) fits the pump, and its rows did not move except the spur. It gave bandwidth 1.348 to 1.867 MHz against 1.349 to 1.867 MHz, phase margin 57.3° as before, relock 1.476 µs and cold start 9.546 µs as before, and the same pump load of 187.9 fF on vcp. The pump's ripple at code 23 and vmid rose from 1.2 to 2.1 nA at its fundamental, at an offset of 3.8 ps against 7.0 ps, so the reference spur rose from −93.3 to −88.9 dBc, still far under −40 dBc. relock_fast stays missed at ss as before. The power bench at tt and the model bench at ss were repeated on commit d13d62b, which changes only the documents, and gave the same figures (277 and 575 CPU-s).

Without mismatch, scratch runs of cindel/pump.py gave up and down currents within 0.51 % at tt, 0.19 % at ss and 0.65 % at ff over codes 17 to 23 and vcp from 0.45 V to vdd − 0.45 V, against below 0.001 % with the full replica, because the four-unit replica's steering switches carry less current than the main array's. The pump currents themselves did not move (39.00 to 39.69 µA at code 20 at tt). With the 20 mismatch samples at ss the up and down currents at codes 19 and 23 differ by 1.4 % rms against 1.0 % before, about 6 ps rms of static phase error over a reset pulse of 400 ps. The leakage into vcp at ss and 125 °C stays 34 to 37 pA at codes 0 and 23. A steady load of 92 µA on the dummy node, twice code 23, moves it less than 0.4 mV at every corner, and a follow run at code 31 gave 43.0, 41.1 and 47.2 mV at tt, ss and ff against 43.3, 39.8 and 48.1 mV before.

The bias block's outputs settle as before after en rises, each within 1 % of its swing (vmid in 22 ns, ibias_n in 22 ns and iref_cp in 353 ns at ss). The pump's own start is slower. Its folding bias line now has a reference of about 3 µA for about 540 µm² of gate and settles in 0.9 µs at ss, and until the folding sources conduct, both output gates sit near 0 V and hold the dummy node at vdd. The dummy node then comes within 2 mV of vcp 1.7 µs after en at ss, 1.4 µs at tt and 1.3 µs at ff, against 0.35 µs before (scratch transient from en rising, code 23, vcp held at 0.9 V). The sequencer waits 80 reference cycles (2 µs) after it raises bias_en and keeps the preset closed, and with it the pump code at 0, through the band search, so no pump current reaches the node before then. No bench checks that start.

The budget is in reach, but with 3 % to spare. Of the 0.485 mW, the bias takes 0.166 mW, and its largest branch is the vmid divider's 44 µA. With the V-to-I's 1.3 pF on vmid, the divider's resistance sets the 19 ns settling that the clock gate bench needed (vtune steps kicked vmid through the twelve pairs, above). Four times the resistance would save 33 µA but give about 76 ns, longer than the 56 ns that failed there, so the divider was left alone and not run. The detector's switching takes 0.083 mW at the four-times sizes that the static phase error needs. The pump takes 0.236 mW, and its largest branch is the 43 µA that the loop needs at code 22. The driver's rest current sets the follow at ff, where a fifth less rest current (eight output units against ten) added 3.6 mV without mismatch, for about 11 µW.

Attempt 2 not kept
~~~~~~~~~~~~~~~~~~

The noise bench at ss on the merged circuits of attempt 2 (`signoff sim signoff/cindel.toml noise --corner ss`, commit f9c3edf with the resized clock buffer, schematic, an estimate from sensitivities and device noise) gave 11.31 ps of jitter against 10.71 ps in the CI run of 85a63e7, with the pump's share at 3.91 ps against 1.42 ps and the V-to-I's and the ring's as before (9.42 and 4.55 ps). The plan gives pump and detector 2 ps of jitter. The reference of half the current with twice the mirror ratio, and the replica amplifier and bias lines at a half and a quarter of their current, are the likely sources, since the dummy driver carries no current into vcp while a pulse is on. That split was not run. The attempt met a budget of the plan by spending 0.6 ps of the jitter row's margin and missing the plan's jitter budget for the pump, so it was taken out again, and the pump and bias are as they were in the CI run of 85a63e7. The item pump-power stays on the pending list, and attempt 3 below took up the driver alone.

Attempt 3, the class-AB driver alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Attempt 3 brought only the dummy driver of attempt 2 into the pump, and left the rest of the pump and the bias as in the CI run of 85a63e7. The reference is still 20 µA with the DAC's mirror ratio of that run, the replica is still a copy of the whole array, and the replica amplifier and the amplifiers' folding and cascode lines still carry 10 µA each. The driver is the folded-cascode first stage with its 10 µA tail, the floating pair with its two bias stacks, the eight-unit outputs, the Miller capacitors with their zero resistors and the 8.5 pF dummy capacitor, with the folding sources and mirror loads of commit e8374f0. Its folding sources, cascodes and the nfet stack's source take their gates from the amplifiers' present lines. Each of those diodes carries four times the current of attempt 2's at four times the aspect ratio, so the gate voltages, and with them the copies' currents, are as in attempt 2 (about 10 µA in each folding source and 2.5 µA in each stack). The old driver's own folding and cascode references went with it.

A scratch deck of bias and pump at tt, code 22 and vcp = 0.898 V held by a source, with both pump sources steered to the dummy node, drew 290.0 µA at rest 4 µs after en against 680.0 µA with the pump of 85a63e7 in its place. The driver thus draws about 59 µA in place of 449 µA, and in the same deck its outputs rest at 32.9, 36.5 and 32.0 µA at tt, ss and ff. With the detector's 46 µA, pump, detector and bias draw about 336 µA, or 0.60 mW. That is still over the plan's 0.5 mW, as expected, since the reference, the full replica and the amplifier lines that attempt 2 cut carry the rest. Operating points of the same deck at code 20 gave the same up and down currents as the pump of 85a63e7 to every printed digit (39.69, 39.39 and 39.00 µA at vcp of 0.45, 0.9 and 1.35 V at tt, up and down within 0.0003 %).

Each run below is `signoff sim signoff/cindel.toml BENCH --corner C` on commit 92d4a68, schematic with the extracted prescaler and retimer, with -j 2 for pfdcp at ss and tt and for the model, -j 1 for pfdcp at ff, noise and power, and -j 3 for the loop. The noise, power and pfdcp ff runs went through copies of the configuration so that they could run beside another bench. Before is the CI run of 85a63e7, and CPU is the user and system time of each run from /usr/bin/time.

.. list-table::
   :header-rows: 1

   * - Row
     - ss
     - tt
     - ff
   * - static_phase_error, mean ± 3σ of 20 samples (ps), before
     - −53.1 to 70.0
     - −48.3 to 66.8
     - −51.2 to 52.9
   * - static_phase_error, attempt 3
     - −60.5 to 57.0 (σ 19.6)
     - −58.9 to 63.9 (σ 20.5)
     - −55.9 to 45.9 (σ 17.0)
   * - dummy_follow, worst sample (mV), before
     - 34.4
     - 38.6
     - 44.3
   * - dummy_follow, attempt 3
     - 34.1
     - 36.8
     - 40.0
   * - pfdcp bench CPU (s)
     - 661
     - 703
     - 830

The spread of the static phase error is as before, but its mean moved down, from +8.5 to −1.7 ps at ss, from +9.2 to +2.5 ps at tt and from +0.9 to −5.0 ps at ff, so the low end lies 4.7 to 10.6 ps further out and the high end 2.9 to 13.0 ps further in. The row's figure, the end farthest from zero, moved towards zero at ss (70.0 to 60.5 ps) and tt (66.8 to 63.9 ps) and 3.0 ps away from it at ff (52.9 to 55.9 ps), still 94 ps inside the limit. The cause of the shift was not measured.

The noise bench at ss (an estimate from sensitivities and device noise, 442 CPU-s) gave 10.707 ps of jitter against 10.710 ps, with the pump's share at 1.424 ps as before, the V-to-I's at 9.416 ps as before and the ring's at 4.551 ps against 4.555 ps. The power bench at tt gave 8.929 mW for the whole PLL against 9.645 mW, 0.716 mW less, which puts pump, detector and bias at about 0.60 mW (281 CPU-s).

The model bench at ss (651 CPU-s) gave bandwidth 1.351 to 1.868 MHz against 1.349 to 1.867 MHz, phase margin 57.31° against 57.30°, relock 1.476 µs as before and cold start 9.571 µs against 9.546 µs (N = 21, whose start moved by 25 ns). The pump's load on vcp is 186.5 fF against 187.8 fF. The pump's ripple at code 23 and vmid fell from 1.2 to 0.5 nA at its fundamental, at an offset of 4.8 ps against 7.0 ps, so the reference spur fell from −93.3 to −100.8 dBc. relock_fast stays missed at ss as before.

The loop bench at ss (`signoff sim signoff/cindel.toml loop --corner ss -j 3`, 851 CPU-s) still locked, and gave model_agreement of 10.1 % against 5.3 %, under the 20 % limit. The change comes from the bench's start. The bench's .ic holds the dummy node at vcp while it finds the operating point, and the class-AB driver's inner nodes do not start at rest there. A scratch copy of the bench's probe deck showed the dummy node running from 0.868 to 0.931 V in the first 20 ns, and vcp and vtune rising with it by up to 5 and 4 mV, through a path that was not traced (the driver's input device on vcp is one candidate). So the ring's anchor before the loop closes is 1119.75 MHz against 1117.89 MHz, and the transistor loop's vtune moves 17.37 mV over the first cycle against 18.81 mV. In the chip the driver has settled within the 2 µs bias wait before any pump current flows (below). To restore the margin, the bench would need to start the driver at rest, by .ic on its output gates or a settled start, and that was not tried.

After en rises, the dummy node comes within 2 mV of vcp in 1.61 µs at ss, 1.24 µs at tt and 1.11 µs at ff (scratch transient from en rising, no mismatch, code 23, vcp held at 0.9 V, 1.3 pF on vmid, 7 CPU-s each), inside the sequencer's 2 µs bias wait. Attempt 2 took 1.7 µs at ss, with a quarter of the current in its amplifier lines. The planted fault tests/faults/pump_bit_order.patch still applies (patch -p1 --dry-run) without a change to its context.

Every row that these blocks carry held in the runs above, and the jitter did not rise, so the driver was kept. The item pump-power stays on the pending list, with pump, detector and bias at about 0.60 mW against the plan's 0.5 mW. The V-to-I's lock voltage at ss moved from 0.8670 to 0.8676 V in the noise and loop benches, for a reason that was not traced. The leakage into vcp, the bias settling and the pump's mismatch over 20 samples were not measured on this circuit, the loop bench ran only at ss, and no bench ran at the four crossings. The commit that records these runs changes only a comment of the pump and the documents.

Ring and V-to-I power attempts
------------------------------

The plan gives the ring 2.1 mW and the V-to-I 3.5 mW at tt near 1.12 GHz, 5.6 mW together. In the CI run of 85a63e7 the vco bench's supply deck (band 2 at 0.898 V, 1120 MHz) gave them 6.31 mW, 0.71 mW or 394 uA over, after the ring's band current rose by 15 % for the count's rounding (see Band 0 too slow at ss for the count's rounding).

Where the power went
~~~~~~~~~~~~~~~~~~~~

A scratch copy of that supply deck at tt, with the ring on a supply of its own and a zero-volt source in each supply branch of the V-to-I, gave the same 6.308 mW at 1119.4 MHz and the split below. Each branch is twelve units, so one unit carries a twelfth.

===========================================  ==============  ==========  ===========================
Branch                                       Current (uA)    Power (mW)  Sets the ring's current
===========================================  ==============  ==========  ===========================
ring, 96 starving sinks and sources          1091.3          1.964       is the ring's current
amplifier, tail through its loads            113.7           0.205       no
reference branch, ref_source into Rref       305.8           0.550       no, a reference
sum_source, centre current and one tail      667.2           1.201       yes, through out_n_diode
tail reference, tail_source into tail_diode  223.7           0.403       no, a reference
vtune side of the pair, from the clamp       235.1           0.423       the pair's tail
vmid side of the pair, through pair_diode    210.0           0.378       the pair's tail
pair_copy into return_diode                  213.6           0.384       the pair's tail
vbp branch, out_p_diode and out_n_copy       443.8           0.799       no, a copy of the output
V-to-I in all                                2412.9          4.343
===========================================  ==============  ==========  ===========================

The ring stays under its 2.1 mW, and the whole excess lies in the V-to-I, 0.84 mW over its 3.5 mW. The ring's current follows its band centres, which the window margin pins, and sum_source's centre current is the ring's current by the mirror ratio, so neither is free. The pair's tail was raised to half the centre current so that the slope stays linear over the control range (see V-to-I compressed at the ends of the control range), so the four branches that carry it are not free either. That leaves the amplifier, the two reference branches and the vbp branch, 1088 uA in all, whose currents set no ring current and need not scale with the copies.

None of them is free of noise. Of the V-to-I and bias noise from 100 kHz to 1 MHz at ss, 56 % of the power is channel thermal noise and 41 % flicker (the noise bench's summary in the same CI run). A reference device carries its own noise current into every copy by the mirror ratio, and at a fixed overdrive its thermal noise relative to its current grows as its current falls. So each cut raises the V-to-I's noise, as the plan says of its white floor.

Scratch screens of each cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each cut was screened on a scratch copy of the V-to-I with the bias and the ring's gate load, as the noise bench builds its V-to-I deck: the operating point at tt, ss and ff at vtune of vmid and vmid ± 0.45 V, and the noise bench's .noise at ss at its lock voltage of 0.867 V. The table gives the supply current saved at tt, the noise referred to vtune at 1 MHz (120.7 nV/√Hz before), and the V-to-I jitter that scales the CI run's 9.42 ps by that density. For the cut tried in the benches the scaling gave 10.53 ps and the noise bench then gave 10.528 ps. Every cut below moved the ring's sink current by under 0.04 % at every corner and level, the amplifier's most.

=============================================================  ==========  ==============  ==============
Cut                                                            Saved (uA)  1 MHz (nV/√Hz)  V-to-I (ps)
=============================================================  ==========  ==============  ==============
amplifier at four tail units, its loads and capacitor alike     75.9       123.2           9.61
vbp branch at six units                                        222.1       125.8           9.81
reference branch at half, ref_source 12 units and Rref 6       152.9       127.8           9.97
tail reference at half, six units                              111.9       126.1           9.84
tail reference at a quarter, three units                       167.8       136.2           10.63
amplifier and vbp branch                                       298.0       128.2           10.00
amplifier, vbp branch and tail reference at half               409.9       133.3           10.40
amplifier, vbp branch and reference branch at half (tried)      450.9       135.0           10.53
=============================================================  ==========  ==============  ==============

Other ways were tried and dropped. The amplifier's tail cut alone, with its loads at twelve units, moved the ring's current by −1.2, −1.6 and −1.0 % at tt, ss and ff, because the loads' voltage set a systematic offset, so the loads follow the tail. A reference branch made longer in place of narrower, ref_source at L = 2 um or the tail reference at L = 4 um, kept its area and its flicker, but the mirrors then lost their ratio to the L = 1 um copies, and the ring's current rose by 16 to 19 %, by a different amount at each corner. The return, tail and pair mirrors at twice their width and length barely moved the noise (133.1 against 135.0 nV/√Hz), since their noise is mostly thermal. Resistors of 10 um of res_high_po under the return and tail mirrors cut the density to 130.4 nV/√Hz, but raised the ring's current by 1.6 to 1.7 % and cut the V-to-I's gain by 4 %, because the tails left saturation near the bottom of the control range.

Free currents cut
~~~~~~~~~~~~~~~~~

The circuit tried runs the amplifier's tail, loads and compensation capacitor at four units in place of twelve, so that the loads keep their current density and the offset stays. The capacitor follows the tail because the pair's transconductance falls with it, and the reference loop's bandwidth and step response were not measured apart from the benches below. ref_source is 12 units and Rref 6, so that the reference branch carries half the copies' current and sum_source, tail_source and limit_source mirror it at twice their old ratio. out_n_copy and out_p_diode are six units, half of out_n_diode, since vbp needs the current's density and not its size, and the ring's pfet sources are still 16 units of out_p_diode's unit. The V-to-I's input pairs, mirrors, output diode and resistors Rt are as before, and its floorplan's wire loads were kept.

The runs below are `signoff sim signoff/cindel.toml BENCH --corner C` on commit 1ee366d, through copies of the configuration so that two ran side by side with one core each, schematic with the extracted prescaler and retimer. Before is the CI run of 85a63e7. CPU is the user and system time of each run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Before
     - Now
   * - range_low at tt, ss, ff (MHz)
     - at most 560
     - 334.90, 258.93, 446.71
     - 334.87, 258.97, 446.48
   * - range_high at tt, ss, ff (MHz)
     - at least 1120
     - 1626.02, 1268.50, 2187.81
     - 1626.07, 1268.55, 2187.61
   * - band_overlap at tt, ss, ff (%)
     - at least 1
     - 28.88, 22.22, 36.37
     - 28.88, 22.2, 36.38
   * - window_margin at tt, ss, ff (%)
     - at least 0
     - 4.58, 2.69, 1.75
     - 4.58, 2.69, 1.75
   * - ring_drift at tt, ss, ff (%)
     - at most 0.05
     - 0.000 at each
     - 0 at each
   * - ring and V-to-I power near 1.12 GHz at tt, ss, ff (mW)
     - 5.6 at tt, the plan's budget
     - 6.308, 4.799, 8.436
     - 5.497, 4.155, 7.399
   * - jitter at ss (ps), estimate
     - at most 15
     - 10.71
     - 11.70
   * - V-to-I and bias share of the jitter at ss (ps), estimate
     - 10, the plan's budget
     - 9.42
     - 10.53
   * - whole PLL power at tt (mW)
     - at most 15
     - 9.645
     - 8.834
   * - shortest clk_out pulse at ss, share of a period
     - at least 0.45
     - 0.4665
     - 0.4667
   * - least and greatest crossover at ss on the model (MHz)
     - at least 1, at most 3
     - 1.349, 1.867
     - 1.348, 1.867
   * - phase margin, relock and cold start at ss on the model
     - at least 50°, at most 2 us, at most 12 us
     - 57.30°, 1.476 us, 9.546 us
     - 57.30°, 1.476 us, 9.521 us
   * - model_agreement at ss (%)
     - at most 20
     - 5.3
     - 5.3
   * - CPU of the runs (s)
     -
     -
     - vco 523, 287 and 498 at tt, ss and ff, noise 438, power 285, clkgate 180, model 609, loop 827

The band centres moved by at most 0.03 % (band 15 at ff, 632.21 against 632.39 MHz), kvdd by under 0.3 %, and the ring's part of the jitter, the loop's crossover (1.351 MHz) and phase margin (60.1°) stayed. The free-running phase noise at 1 MHz rose from −87.7 to −86.9 dBc/Hz. In the same runs the whole PLL drew 8.83 mW at tt (power bench), 0.81 mW less. The model bench, which fits Kvco from the tuning curves, gave the same loop at ss, and the loop bench at ss found the transistor ring at 1117.77 MHz at its preset against 1117.89 MHz and gave the same agreement. The model and loop benches ran alone, each through its own pool of three simulations on a share of two cores, and relock_fast stays missed at 1.476 us as before. The vco bench at tt, ss and ff, the noise bench at ss, the power bench at tt and the model bench at ss, run again on commit e2806b6, which changes only a comment of the V-to-I and these notes, printed every figure as on 1ee366d but for their CPU seconds (vco 462, 309 and 547, noise 421, power 265, model 583).

Why the budget costs jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cut meets the 5.6 mW budget with 0.10 mW to spare, and every row holds, but the V-to-I's share of the jitter rises from 9.42 to 10.53 ps, over the plan's 10 ps for it, and the total from 10.71 to 11.70 ps, over the plan's 11.6 ps and under the specification's 15 ps. Of the 0.71 mW excess, the amplifier's 0.14 mW comes nearly free (about 0.2 ps by the screen), and the amplifier with the vbp branch gives 0.54 mW, three quarters of it, within the V-to-I's 10 ps. The last quarter needs a reference branch, and each reference branch costs about twice as much noise for its current as the vbp branch did. No cut changes the ring's current, so the window margin is as it was at every corner. To meet both budgets the V-to-I would need less noise for its current, which its topology does not give, or the ring a lower current, which the band centres rule out.

Cut not kept
~~~~~~~~~~~~

The cut was taken out again, and the V-to-I is as it was in the CI run of 85a63e7. It meets a budget of the plan by spending almost a quarter of the jitter row's margin at ss, which falls from 4.29 to 3.30 ps, while the power row has over 6 mW to spare. The plan's own jitter budget for the V-to-I, 10 ps, would be missed in its place. By the screens above, every cut that saves the 394 uA the budget needs gives the V-to-I at least 10.40 ps, so the two budgets of the plan cannot both be met with this V-to-I, and the item vtoi-power stays on the pending list with the CI run's 6.31 mW.

Cost budgets
------------

The plan budgets the CPU of each bench, and the specification aims CI at 30 minutes. Four items stood on the pending list for these: the vco, model and divider benches over their budgets, and CI over its aim. The bench items had three recorded attempts each, which the notes above describe, and CI two. The divider bench met its budget in the clean-clone CI run of commit 1152358 (below), so three stand now. This section gathers them with the figure that each gave, and says why the rest is out of reach with the rows as they stand.

vco bench
~~~~~~~~~

The plan gives the vco bench 9 CPU-minutes over three corners, about 180 CPU-s a corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure (CPU-s at tt, ss, ff)
     - Run
   * - 1
     - Coarser steps and shorter holds in the tuning decks, and KLU (Cheaper tuning decks moved the curves)
     - 813, 702, 887, with the drift decks and the twelve-copy V-to-I added after the cut
     - CI run of e2c205c
   * - 2
     - Three levels a band from rest, nine only around 1.12 GHz (Tuning levels read from rest)
     - 504, 374, 591
     - CI run of 85a63e7
   * - 3
     - Drift decks at 25 and 35 steps a period (Coarser drift decks), dropped because drift_pct moved at ff
     - 66 against 100 CPU-s for one drift deck at tt
     - scratch copies of the bench's decks

The drift decks that the ring_drift row needs hold two loaded oscillators for 300 ns at 50 steps a ring period, and took 177, 83 and 212 CPU-s at tt, ss and ff in the CI run of 85a63e7, about the whole budget at tt and ff before any band is tuned. The budget predates that row. The best figure is the CI run of 85a63e7.

Model bench
~~~~~~~~~~~

The plan gives the model bench 30 CPU-minutes over three corners, 600 CPU-s a corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure (CPU-s at tt, ss, ff)
     - Run
   * - 1
     - Curves only for bands whose window can hold a ratio, sized from measured centres
     - 746, 569, 853
     - CI run of e2c205c
   * - 2
     - Detector window in 16 cycles and a 0.3 % band guard (Detector window in fewer cycles, Curves for bands that hold no ratio)
     - 756, 644, 901
     - CI run of 85a63e7, after the pump code's constant rose to 704
   * - 3
     - A 40 ps step in the divider delay fit (Coarser divider delay run), dropped because the delay moved by 12 ps, and the pool of three (Model bench in a pool of three), which cut wall time and not CPU
     - 21 against 31 CPU-s for the delay fit at tt
     - scratch run, and `signoff sim signoff/cindel.toml model --corner tt`

In the CI run of 85a63e7 at tt the fits took 629 CPU-s of the bench's 756, and of those the nine-point curves of the 11 bands that can hold a ratio took 330 CPU-s and the band centres 115 CPU-s. The bandwidth and phase margin rows read each pair's gain from those curves, so the curves stay, and the fits alone exceed the budget at tt and ff. The best figure is the CI run of 85a63e7.

Divider bench
~~~~~~~~~~~~~

The plan gives the divider bench 9 CPU-minutes over three corners, about 180 CPU-s a corner.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Figure (CPU-s at tt, ss, ff)
     - Run
   * - 1
     - Walk at a 22nd of its period and setup decks at 2 ps (Walk at a 40 ps step moved the retime slack, Setup bisection at a 10 ps step took a late tc rise)
     - 436, 433, 672
     - CI run of e2c205c
   * - 2
     - Ramp step by corner and device bypass in the walk and ramp (Ramp step past the fast corner's edges, Device bypass in the walk and ramp)
     - 414, 360, 474
     - CI run of 85a63e7
   * - 3
     - Start runs stopped at the first feedback edge and a looser reltol (Cuts that were dropped), dropped because the log check rejects the pause and reltol saved under 3 %
     - 9,796 against 10,021 Newton iterations for 60 ns of the walk at tt
     - scratch runs

The walk and ramp take 78 to 89 % of the bench. The walk must hold every ratio from 14 to 28 and back at the corner's top frequency, about 45 ring periods a ratio on the extracted prescaler and retimer, so it alone is near the budget. The best figure is the CI run of 85a63e7.

CI
~~

The specification aims CI at 30 minutes, and the plan's budgets add up to 259 CPU-minutes. CI runs every bench at three corners on 8 cores. Two rounds of cuts were measured in clean-clone CI runs, and the run between them added circuits and rows without a cut, so this item has two recorded attempts, not three.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Wall time, CPU
     - Run
   * - 1
     - Cheaper tuning, divider and loop decks, the drawn cells judged alone in their configuration beside the main one
     - 3112 s
     - CI run of 84396ae
   * - 2
     - No cut, but the twelve-copy V-to-I, the driven band nodes, the ring_drift and dummy_follow rows with their drift decks and long pulses, and the resized detector and pump, which added CPU to the vco, pfdcp and loop benches
     - 3877 s, 321 CPU-minutes
     - CI run of e2c205c
   * - 3
     - The loop's held run on the oscillator path alone, the tuning, divider and clock gate cuts, the swallow fault on the modulus bench, the pool of three, and the unit tests beside the sign-off
     - 2569 s, 252 CPU-minutes
     - CI run of 85a63e7

The rows themselves need most of that CPU. The loop bench's ten transistor cycles at 50 steps a ring period take about 2,700 CPU-s over three corners, the model bench runs twice (once for its rows and once for the pump fault, which must move a row of the model) at about 2,000 to 2,300 CPU-s each, the pfdcp bench's 20 mismatch samples at three corners about 1,900 CPU-s, the divider runs in both configurations at about 1,250 CPU-s each, and the flow bench now adds about 1,400 CPU-s. That is about 212 CPU-minutes, and with the vco, noise, power, clock gate and logic benches and the other faults about 270, more than the 240 that 8 cores give in 30 minutes (figures of the CI run of 85a63e7 and the flow bench's design run). The best figure is the CI run of 85a63e7.

The clean-clone CI run of commit 1152358 came after the ring was drawn and sized for its extraction, with the drawn ring's configuration, the cold dummy rows with their 20 samples, and the whole PLL's copy of the divider bench removed, since the divider's rows moved to the drawn cells' configuration. It took 2493 s of wall time and 12,534 CPU-s (209 CPU-minutes) on 8 cores, so CI still misses its aim of 30 minutes and the 200 CPU-minutes that a 2-core machine allows. That run was no cut of its own, so the item keeps two recorded attempts.

The divider bench took 145, 124 and 176 CPU-s at tt, ss and ff in that run, under its budget of about 180 CPU-s a corner, so the item divider-cost left the pending list. Nothing in the bench changed since the CI run of 79d02d5, where it took 401, 347 and 474 CPU-s in the drawn cells' configuration, except the ss ramp's top, which rose from 1.35 to 1.45 GHz. The difference therefore lies in the machine or in how the figures of that run were summed, and a slower machine may take the bench over its budget again.

Figures of earlier runs
-----------------------

Datasheet tables behind the release run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The datasheet's tables of figures were copied by hand from the runs of their day, and fell behind the release run of commit 1d6bcae. Its model table gave a least crossover of 1.349 MHz at ss where the release run gave 1.351 MHz, and a reference spur of −93.3 dBc at ss where the release run gave −100.76 dBc (the design review, finding 31). doc/rows.py now writes those tables between markers in the datasheet from the run that writes the rows page. The tables as they stood are kept below, each with the run that made it.

Per-block figures at tt, CI run of commit 85a63e7 (`signoff run signoff/cindel.toml` on a clean clone), except where a line names another run. The transistor figures come from the schematic, with the prescaler and retimer from their extracted layout wherever a bench used them.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Budget of the plan
   * - vtoi and ring
     - supply power near 1.12 GHz (band 2), vco bench
     - 6.31 mW
     - 5.6 mW
   * - clkbuf with its gate
     - supply power into 250 fF, duty cycle, rise and fall, vco bench (`signoff sim signoff/cindel.toml vco --corner tt` on commit b5f84b1)
     - 1.496 mW, 51.1 %, 79.8 ps, 74.5 ps
     - 1.5 mW, 50 ± 5 %, under 100 ps
   * - clkbuf with its gate
     - duty cycle, rise and fall at ss, vco bench (`signoff sim signoff/cindel.toml vco --corner ss` on commit b5f84b1)
     - 52.0 %, 94.0 ps, 95.8 ps
     - 50 ± 5 %, under 100 ps
   * - clkbuf with its gate
     - shortest clk_out pulse across enable changes and power-up, clkgate bench (`signoff sim signoff/cindel.toml clkgate --corner tt` on commit b5f84b1)
     - 0.489 of a ring period
     - 0.45
   * - divbuf, prescaler, counters, retimer
     - supply power at N = 28, 1.12 GHz, divider bench
     - 0.248, 0.165, 0.089, 0.018 mW
     - 1.3 mW together
   * - divider
     - retimer setup slack, margin from a load to a change of the ratio word, divider bench
     - 541 ps, 3.43 ns
     -
   * - cp
     - pump current at code 20 over vcp from 0.45 to 1.35 V, without mismatch (cindel/pump.py while designing)
     - 39.00 to 39.69 µA
     - 40 µA
   * - cp
     - up and down mismatch at codes 17 to 22 over the control range, without mismatch (cindel/pump.py while designing)
     - below 0.001 %
     - under 2 %
   * - pfd
     - ref to up and fb to dn delays, reset pulse, near window (cindel/pump.py while designing)
     - 173 ps, 172 ps, 321 ps, 920 ps
     - 250 ps reset, about 1 ns window
   * - pfd and cp
     - static phase error, mean ± 3σ of 20 mismatch samples, worst of six conditions at codes 19 and 23, pfdcp bench (`signoff sim signoff/cindel.toml pfdcp --corner tt` on commit 92d4a68)
     - −58.9 to 63.9 ps as mean ± 3σ (mean 2.5 ps, σ 20.5 ps)
     - 150 ps
   * - whole PLL
     - supply power at 1.12 GHz into 250 fF, power bench (`signoff sim signoff/cindel.toml power --corner tt` on commit 92d4a68)
     - 8.93 mW
     - 8.9 mW, limit 15 mW
   * - control logic
     - cells after synthesis to sky130_fd_sc_hd (`make synth` while designing)
     - 2053
     -

Model figures in the CI run of commit 85a63e7.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss
     - ff
     - Limit
   * - least crossover over the window (MHz)
     - 1.668
     - 1.349
     - 1.919
     - 1 to 3
   * - greatest crossover (MHz)
     - 2.006
     - 1.867
     - 2.279
     - 1 to 3
   * - least phase margin, with half a reference period of delay (°)
     - 56.90
     - 57.30
     - 55.07
     - at least 50
   * - (N, band) pairs inside the window
     - 38
     - 29
     - 50
     -
   * - worst relock after an in-band ±1 step (µs)
     - 1.051
     - 1.476
     - 0.751
     - at most 2
   * - worst cold start of N = 14, 21, 28 (µs)
     - 9.721
     - 9.546
     - 9.746
     - at most 12
   * - reference spur from the pump's ripple at code 23 (dBc)
     - −78.4
     - −93.3
     - −72.1
     - at most −40, stretch
   * - model bench CPU, fits included (s)
     - 756
     - 644
     - 901
     - 600 by the plan

The class-AB dummy driver came after that CI run. The model bench at ss on commit 92d4a68 (`signoff sim signoff/cindel.toml model --corner ss`) gave a crossover of 1.351 to 1.868 MHz, a phase margin of 57.31°, relock in 1.476 µs, cold start in 9.571 µs and a reference spur of −100.8 dBc, with the pump's load on vcp at 186.5 fF. The bench was not run at tt and ff on that commit. The filter loads measured by the model's AC runs at ss were 187.8 fF on vcp and 108.5 fF on vtune.

Jitter by source, noise bench at ss in the CI run of commit 85a63e7. The same bench at ss on commit 92d4a68, with the class-AB dummy driver, gave 10.707 ps in all, the pump's 1.424 ps and the ring's 4.551 ps, and every other share as in the table.

.. list-table::
   :header-rows: 1

   * - Source at ss
     - Jitter (ps rms)
     - Budget of the plan (ps)
   * - V-to-I and bias
     - 9.42
     - 10
   * - ring
     - 4.56
     - 5
   * - pump
     - 1.42
     - 2 with the detector
   * - filter resistors
     - 1.80
     - 2
   * - total, limit 15
     - 10.71
     - 11.6

Relock with and without the assist, model bench on commit 0e881da (`signoff sim signoff/cindel.toml model --corner C -j 2` at tt, ss and ff), outside CI.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss
     - ff
     - Limit
   * - worst relock after an in-band ±1 step, RELOCK_ASSIST clear (µs)
     - 1.051
     - 1.476
     - 0.751
     - at most 2, and at most 1 as a stretch
   * - the same with RELOCK_ASSIST set (µs)
     - 1.151
     - 1.551
     - 0.876
     -
   * - step of the worst assisted relock
     - 15 to 14, band 10
     - 15 to 14, band 6
     - 18 to 17, band 12
     -

The bench ran each of its 30, 28 and 39 relock cases at tt, ss and ff twice. The assist was 0.100, 0.075 and 0.125 µs slower at tt, ss and ff, and missed the stretch of 1 µs by 0.151 µs at tt and 0.551 µs at ss. The logic bench's case relock_assist ran on the same commit (`signoff sim signoff/cindel.toml logic --corner tt -j 2`).

Drawn ring
----------

These notes come from drawing the ring with layout/ring.tcl. Each layout was checked through signoff/ring.toml (DRC in Magic and KLayout, LVS in Netgen, extraction), and its speed measured with the range bench, band 0 at vtune = vdd − 0.45 V on the extracted ring loaded by the schematic buffers and driven by the schematic V-to-I and bias.

MIMs too close across a half's edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing placed each half's MIMs 0.3 um from its outer edge and 0.5 um apart, so the bottom plates of two neighbouring halves stood 0.6 um apart. KLayout asks 1.2 um between bottom plates (capm.2b), and Magic 1.34 um from a top plate to any metal3 of another net (capm.11), which also caught the metal3 tabs first drawn on the bottom plates for the switched nodes' via2. The MIMs now stand 0.7 um inside the edge and 1.4 um apart, and each switched node reaches its bottom plate by a via2 on the plate's own margin right of the top plate, at least 0.1 um from it (capm.8).

Taps and well contacts across a half's edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tap rails stopped 0.1 um short of each half's edge, so two mirrored halves left 0.2 um between their tap diffusions (difftap.3 asks 0.27 um). The tap diffusion now runs edge to edge and merges with the neighbour's, and only the contacts stay 0.3 um inside. The inverter's 10 um pfet lay more than 15 um from the vdd rail's taps (LU.3), so each half has a well tap column on the stage's centre line beside the inverter. Its contacts first sat 0.065 um from the edge and came 0.13 um from the mirror image's (licon.2 and ct.2). Their centres now sit 0.43 um from it.

Switched nodes shorted on metal2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first drawing the switched nodes of bits 1 and 2 ran down to their MIMs on metal2 and crossed, so Netgen found 12 MIMs against 18 in the schematic. Each switched node now runs straight down from its tie to its own MIM's centre and then over to the plate's via2, and no metal2 route crosses another.

Ring slower than its estimated wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clean drawing (commit 9cb32b6) ran band 0 at 1107.9 MHz at tt (`signoff sim signoff/ring.toml range --corner tt`), against 2007.9 MHz for the bare schematic and 1625.7 MHz for the schematic with the floorplan sketch's wire loads (range_high of the vco bench, release run of 1d6bcae). Two causes were found in the extracted netlist. The six ring tracks ran in the order p1, n1, p2, n2, p3, n3 at 1 um, so each node ran beside its own complement and coupled to it by 4.3 to 6.0 fF, which the antiphase swing doubles. And the MIM lanes of a stage's two halves ran 1.1 um apart on either side of the centre line.

The tracks then followed the nodes' phases (out_p, ring_n2, ring_p1, out_n, ring_p2, ring_n1), so neighbours are 60 degrees apart, at a pitch of 1.4 um. The MIMs went into one column at the half's outer edge, and the ring reached their straps on its spine, 5.8 um from the other half's. Each gate pair is joined at its pin and not beside the drains. Band 0 then ran at 1207.6 MHz at tt (commit 9c9140e, `signoff run -j 1 signoff/ring.toml`). A scratch drawing with a taller channel, which kept the tracks off the bottom bus and the vbn line, gave 1206.1 MHz at tt and was dropped.

Three more changes followed. The three MIM top plates are now joined by one metal4 line through their contact pads, with one strap to the spine, which runs through the bank on metal4 (1222.4 MHz at tt on commit 8b652ab). The tracks are now split, out_p, ring_n2 and ring_p1 over the inverter's pfets and ring_n1, ring_p2 and out_n over its nfets, in that order outward from the channel at 1.6 um, so that no metal3 stub reaches more than three tracks (1247.5 MHz at tt on commit 4fb80d8). A pitch of 2.0 um gave 1247.9 MHz in a scratch drawing, and 1.6 um, with its shorter stubs, was kept. Last, the plate line rises to the ring bus under the ties in place of its strap across the bank, and the spine stops at the ring bus (1253.7 MHz at tt on commit 55b161e, and 1253.2 MHz on commit 36a80ed, where the line meets the bus between the bit 3 and bit 2 columns).

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted ring (MHz)
     - Bare schematic (MHz)
     - Share
   * - tt
     - 1253.2
     - 2007.9
     - 0.62
   * - ss
     - 979.7
     - 1555.1
     - 0.63
   * - ff
     - 1677.1
     - 2717.6
     - 0.62

The extracted column is the range bench in `signoff run -j 1 signoff/ring.toml` on commit 36a80ed. The schematic column is the same bench with --schematic, which simulates circuits/ring.spice without wire loads, on the corner headers of the run of 3191b31.

To see where the speed goes, scratch copies of the extracted netlist of commit 9c9140e at tt had some of their wiring capacitors removed and were run through the range bench.

.. list-table::
   :header-rows: 1

   * - Capacitors removed
     - Band 0 at tt (MHz)
   * - none
     - 1207.6
   * - the ring nodes' coupling to the switched nodes
     - 1214.0
   * - the starved rails' (top and bottom)
     - 1231.2
   * - the switched nodes', other than to the ring nodes
     - 1361.6
   * - every capacitor on the ring nodes
     - 1698.1
   * - every wiring capacitor
     - 1939.0

On that netlist the devices as drawn cost 3.4 % against the bare schematic, the ring nodes' own wiring about 29 %, and the switched nodes' wiring about 11 %. In band 0 every tie pfet is on and hangs its switched node, with the MIM's bottom plate and its route, on the ring node. The bottom plates' capacitance to the substrate (4.1 fF on bit 3's node, 9.5 fF in all on it) therefore slows band 0, though the switch grounds it in every band that uses the bit. On commit 36a80ed the extraction puts 22.7 to 25.9 fF on each ring node in all, of which 7.0 fF couples to its own switched nodes and follows the node in band 0. The rest is 15.7 to 18.9 fF, against 5 to 11 fF in the floorplan sketch, and 3.4 to 7.0 fF of that couples the node to the other ring nodes. ring_range_high stays on the pending list with the figures above, for the ring's sizing to make up.

Bias contact shorted on a resize
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vbp and vbn contacts both stood 0.75 um left of the starving sink row's first strip. A scratch resize to 20 source units and 16 sink units made the source row the wider, and the vbp contact landed on a drain strip of the source row, which shorted vbp to the starved rail in every half. Both contacts now stand left of the wider row. The same scratch resizes found a 5 nm notch where a switched node's metal2 met its via2 pad at other switch lengths, and the route is now as wide as the pad. Later, the via stack that joins the MIM plate line to the ring bus stood on the smallest plate's centre line, which other MIM sides moved onto bit 2's switched node or within 5 nm of a tie's source, and it now stands between the bit 3 and bit 2 columns. Resizes to 12, 20 and 24 source units with other widths, lengths and MIM sides (2.2 to 7.2 um) then built DRC and LVS clean against schematics resized to match.

Cold and low supply
-------------------

The three corners pair hot with low supply (ss) and cold with high supply (ff), so none of them meets cold with low supply, where a stack of two thresholds runs out of headroom (the design review, finding 27). The pfdcp bench now prints the headroom of every bias stack in the bias block and the pump, and two project rows run it at the slow, cold crossing through the row's at key: dummy_follow_cold holds dummy_follow and dummy_settle_cold holds the dummy node's start after en, both at ss with −40 °C and 1.71 V in each of the 20 mismatch samples. The detector is static logic and has no bias stack.

Dummy driver out of headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The class-AB dummy driver biased its floating pair from a pfet diode over a low-threshold pfet diode over an nfet sink. At ss, −40 °C and 1.71 V the two diodes took 0.975 and 0.727 V and left the sink 8 mV. The output pair's own gates took 1.035 and 0.643 V of the 1.71 V, so the floating pair between them had 32 mV, could no longer set the rest current, and each output device rested at 6 µA. The pfdcp bench there gave 93.44 mV of dummy_follow without mismatch against the row's 50 mV.

The fix moves both output gates and both stacks under 1.71 V.

* The output pfet and its copy in the stack are low-threshold. They are units of W = 2 µm and L = 1 µm, because a wide low-threshold pfet rests only 0.27 V below vdd at ss and 125 °C, where the first stage's folding source and cascode need about 0.5 V. With W = 8 µm and L = 0.35 µm the cascode fell into triode and the dummy node sat 1.5 mV above vcp at tt and 9.9 mV at ss.
* The floating pfet and its copy sit in their own well, tied to their source, which takes the body effect of about 1 V of well bias off their threshold.
* The floating nfet and its copy are low-threshold.
* Each copy of the floating pair is twice the width of the device it copies, since the two floating devices share one branch current and each copy carries a whole stack current. The floating devices have four times their first area, for the spread of the rest current.
* The output devices are 20 units, so they rest at about 60 µA at tt and 40 µA at ss with −40 °C.
* The amplifiers' cascode bias diode is 1.25 µm long, which lifts the folding sources from 172.5 to 206.1 mV at ss with −40 °C. The cascode bias sink gives up 45 mV for it.

Attempts on the output devices, each a pfdcp run without mismatch unless the table says otherwise:

==========================================================  =======  ==========================  ==========================
Output pfet                                                 tt (mV)  ss, −40 °C, 1.71 V (mV)     Why not kept
==========================================================  =======  ==========================  ==========================
first design, regular pfet, W = 8 µm, L = 0.35 µm, 8 units  32.23    93.44                       the stacks had no headroom
low threshold, W = 8 µm, L = 0.35 µm, 8 units               32.48    35.73                       cascode in triode at ss
low threshold, W = 2 µm, L = 1 µm, 8 units                  63.67    63.80                       over the row
low threshold, W = 2 µm, L = 1 µm, 12 units                 45.4     46.7                        too close to the row
low threshold, W = 2 µm, L = 1 µm, 16 units                 36.0     37.6, 48.46 in 20 samples   1.5 mV left in one sample
low threshold, W = 2 µm, L = 1 µm, 20 units, kept           30.93    30.17, 38.62 in 20 samples
==========================================================  =======  ==========================  ==========================

The rows above the kept one had the first floating devices and cascode bias diode. The 12 and 16 unit figures without mismatch come from the bench's follow deck run alone through cindel.pump.dummy_follow with the corner's models. The others are `signoff sim signoff/cindel.toml pfdcp --samples 0` on scratch copies of the circuits, and the samples are the bench's 20 mismatch samples. The kept row is commit bd43191.

Headroom of each stack
~~~~~~~~~~~~~~~~~~~~~~

The table gives the least voltage across each stack's current source with vcp held at 0.45 V and at vdd − 0.45 V, the switches idle at code 23 and no mismatch. It comes from the pfdcp bench's headroom lines (`signoff sim signoff/cindel.toml pfdcp --corner C --samples 0`, with `--at temp=-40 --at vdd=1.71` for the crossing), on the schematic. The first column is the bench of commit bd43191 run on the circuits of commit 58e6869, and the others are commit bd43191.

=====================================================  ===============  ==================  ======  ======  ======
Current source (device)                                Before, ss cold  ss, −40 °C, 1.71 V  tt      ss      ff
=====================================================  ===============  ==================  ======  ======  ======
bias core, pfet over the nfet diode (core_p1)          919.2            919.2               1019.4  931.3   1108.3
bias core, nfet under the pfet diode (core_n2)         341.9            341.9               459.6   451.2   501.1
vmid amplifier tail (amp_tail)                         157.9            243.8               315.8   298.7   340.2
vmid reference, pfet into the resistor (ref_p)         867.6            857.4               901.1   854.6   947.4
pump reference, pfet into the pump's diode (ref_out)   978.6            978.6               1115.2  1071.6  1173.0
pump up bias, sink under the pfet diode (ref_mirror)   439.8            438.7               618.3   676.1   611.3
folding bias, sink under the pfet diode (fold_ref)     382.3            382.3               517.1   530.8   542.3
cascode bias, sink under the pfet diode (cascode_ref)  266.3            221.3               279.4   241.6   347.9
dummy driver, source over the nfet stack               179.6            376.4               577.7   574.5   609.0
dummy driver, sink under the pfet stack                8.2              189.8               610.4   654.2   650.2
dummy driver tail                                      420.3            419.7               504.1   573.3   461.8
dummy driver folding source                            183.9            218.1               303.5   355.7   258.8
replica amplifier tail                                 350.7            349.9               417.8   465.0   389.8
replica amplifier folding source                       172.5            206.1               286.8   336.1   245.1
=====================================================  ===============  ==================  ======  ======  ======

All figures are in mV. Before the fix the sink under the pfet stack also had only 148.5 mV at ff. In the 20 mismatch samples at ss with −40 °C and 1.71 V the least headroom was 168.5 mV, at the same sink, and over every sample of the runs below it was 158.0 mV, at the cascode bias sink in one sample of ff transistors with −40 °C and 1.71 V.

Dummy node slow after en
~~~~~~~~~~~~~~~~~~~~~~~~

While the bias is off, nothing holds the output pfet's gate, which discharges to about 0.14 V, so the pfet pulls the dummy node to vdd. After en the driver then slewed the node down at about 1.1 V/µs, the folding current into the two Miller capacitors, and it entered 5 mV of vcp 2.21 µs after en at ss with −40 °C and vcp = 0.45 V, past the sequencer's 2 µs bias wait. A long weak pull-up against one unit sink on ibias_n now flags the bias as off. The flag holds both output gates off and ties the dummy node to vcp through a transmission gate, and releases them once the bias runs. The node now starts at vcp and settles in 0.94 µs there without mismatch and in at most 1.18 µs over the 20 samples. The flag costs about 1 µA.

vmid amplifier out of headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The amplifier that holds vmid across the reference resistor had its tail in triode at ss and 125 °C (189 mV across it against a saturation voltage of 230 mV) and its output-side input device in triode at ss with −40 °C (105 mV against 120 mV), because the reference pfet's gate sat only 0.26 V above ground there. The input pair is now four times as wide, which lifts the tail to 299 mV at ss, and the reference pfet and its copy to the pump are four times as many units, which lifts the gate and gives the input 182 mV at ss with −40 °C. The amplifier's offset fell with it, so iref_cp rose by 0.75 % at tt, 0.65 % at ss and 0.70 % at ff, to 20.035, 16.038 and 24.962 µA, and by 1.3 % at ss with −40 °C. vmid, ibias_n and ibias_p did not move. These figures come from an operating point of bias and pump with the corner's models in a scratch deck.

Rows after the fix
~~~~~~~~~~~~~~~~~~

================================================  ===============  ===============  ===============  ==================
Row or figure                                     tt               ss               ff               ss, −40 °C, 1.71 V
================================================  ===============  ===============  ===============  ==================
static_phase_error, mean ± 3σ of 20 samples (ps)  −62.65 to 62.42  −64.14 to 54.08  −58.60 to 46.00
dummy_follow, least to greatest sample (mV)       28.65 to 37.51   25.78 to 33.10   29.79 to 44.72   25.69 to 38.62
dummy_settle, least to greatest sample (µs)       0.591 to 0.872   0.708 to 0.973   0.524 to 0.836   0.699 to 1.180
================================================  ===============  ===============  ===============  ==================

The pfdcp runs are `signoff sim signoff/cindel.toml pfdcp --corner C -j 2` on commit bd43191, which also ran the crossing's rows at each corner's process. At tt with −40 °C and 1.71 V, where the review found 58.8 mV, dummy_follow came to 27.75 to 38.36 mV. The worst dummy_follow sample at ff has 5.3 mV left, against 10.0 mV before the fix. The noise bench at ss on the same commit (an estimate from sensitivities and device noise) gave 10.676 ps of jitter with the pump's share at 1.423 ps, and the power bench at tt gave 8.99 mW for the whole PLL against 8.929 mW, so pump, detector and bias draw about 0.66 mW against the plan's 0.5 mW. The start and headroom runs add about 3 CPU-s to each pfdcp run, and the two cold rows add 20 runs of the bench at ss to CI, about 430 CPU-s here. The model, loop and logic benches and the crossing runs were not repeated on these circuits.

Clock buffer edge at the slow, cold crossing
--------------------------------------------

In the crossing runs of commit 1e832e7, clk_out rose in 101.7 ps at slow_cold (ss transistors, 1.71 V, −40 °C, high R and C) against under 100 ps. The resize in the section Clock buffer edge had been judged at ss alone, where clk_out rose in 94.0 ps. The two edges are slowest at different ends of the temperature range. clk_out rose in 101.7 ps cold and 94.0 ps hot, and fell in 80.0 ps cold and 95.8 ps hot, so the pfet is weakest at slow_cold and the nfet at ss. At slow_cold second fell in 62 ps while clk_out rose in 102 ps, so the last pfet's own drive into the tree set the rise, not its input.

The scratch runs below are copies of the vco bench's supply deck with the buffer swapped and nothing else changed, at the band and vtune that the bench picked at each crossing and at a level within 0.2 % of 1.12 GHz at tt, ss and ff. With the old buffer they gave 101.9 ps at slow_cold and 1.500 mW at tt, against 101.7 ps and 1.496 mW from the bench.

Low-threshold clock nfets
~~~~~~~~~~~~~~~~~~~~~~~~~

nfet_01v8_lvt in the NAND's series pair, with the last stage folded as below, gave a rise of 98.5 ps at slow_cold against 99.2 ps with the kit's standard nfet, and moved the duty cycle at ss from 52.1 to 53.9 %. The pair then pulls second down early on each rising first_n, which lengthens the high part of clk_out. This was dropped.

Split drive of the last stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two NANDs, one for each device of the last stage, were skewed so that each device turns off before the other turns on. At tt the last nfet of a 33 um and 12 um stage carried 541 fC a cycle against 468 fC for the 260 fF of tree and wire alone, and by a hand estimate the stage's own junctions and gate-drain overlap take most of the difference, so there was little crossover current to save. Four sizings drew 1.484 to 1.492 mW at tt against 1.475 mW for the single NAND with the same last stage, and their fall at ss took 97.8 to 109.7 ps. This was dropped.

Folded devices
~~~~~~~~~~~~~~

The last pfet and nfet were drawn in the schematic as single fingers of 30.5 um and 11 um, whose drains put about twice the junction of a folded device on clk_out. Four and two fingers with shared drains, at the old widths, brought the rise at slow_cold from 101.9 to 99.2 ps and the buffer's power at tt from 1.500 to 1.475 mW. The same junction areas without nf gave 99.6 ps, so the junction is most of the gain. Two fingers on the 3.5 um clock nfet moved the duty cycle at fast_hot_low to 45.8 %. The same junction areas without nf left it near 50 %, so the kit's model of a 1.75 um finger moves it, and that device stays one finger.

Kept circuit
~~~~~~~~~~~~

The saved power pays for a wider last stage. The last pfet is 33 um in four fingers and the last nfet 11.5 um in two, the NAND's pfet 7 um in two fingers to hold the duty cycle, its gate nfet 12 um in two fingers, and the hold pfet on second is minimum. The table gives the vco bench (`signoff sim signoff/cindel.toml vco --corner C`, and crossings/cindel.toml at the crossings) and the clkgate bench on commit c676b3f, on the schematic ring, against the runs of the old buffer: commit b5f84b1 at tt and ss, and commit e9a36e5 at slow_cold, which has the buffer of 1e832e7. The other figures of the old buffer come from the scratch decks and are marked so. The vco bench at ff was not run on the kept buffer, and its scratch deck gave a rise of 62.5 ps, a fall of 54.2 ps and a duty cycle of 49.90 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise, before and now (ps)
     - Fall, before and now (ps)
     - Duty cycle, before and now (%)
     - clkbuf power, before and now (mW)
   * - tt
     - 79.8, 73.6
     - 74.5, 70.9
     - 51.07, 50.86
     - 1.496, 1.490
   * - ss
     - 94.0, 87.2
     - 95.8, 91.3
     - 52.00, 51.76
     - 1.369, 1.360
   * - slow_cold
     - 101.7, 92.7
     - 80.0, 76.1
     - 50.83, 50.70
     - 1.338, 1.329
   * - slow_low_rc
     - 94.2 (scratch), 87.3
     - 96.0 (scratch), 91.2
     - 52.35 (scratch), 52.14
     - 1.366 (scratch), 1.362
   * - fast_hot_low
     - 81.2 (scratch), 75.1
     - 83.9 (scratch), 82.4
     - 51.26 (scratch), 50.96
     - 1.401 (scratch), 1.397
   * - fast_high_rc
     - 67.9 (scratch), 61.8
     - 56.1 (scratch), 54.2
     - 49.65 (scratch), 49.57
     - 1.640 (scratch), 1.636

The slowest edge is now the rise at slow_cold, 92.7 ps, with 7 % in hand. The clkgate bench gave a shortest pulse of 0.4905, 0.4816 and 0.4840 of a ring period at tt, ss and ff, against 0.4888, 0.4793 and 0.4851 on commit b5f84b1, with no pulse while gated and none missing. The receivers that face the ring are unchanged, and the vco bench's band 0 centre moved by less than 0.01 % at tt and ss.

The same benches ran again with the drawn ring's extraction in every bench (commit d98e510). The extracted ring no longer reaches 1.12 GHz at ss and slow_cold, so the vco bench's supply deck ran at 816 MHz at ss and 843 MHz at slow_cold. clk_out rose in 88.2 ps and fell in 92.0 ps at ss, rose in 93.1 ps and fell in 77.0 ps at slow_cold, and at tt, at 1120.3 MHz, rose in 73.6 ps and fell in 70.9 ps with a duty cycle of 50.63 % and 1.490 mW. The clkgate bench gave a shortest pulse of 0.4934, 0.4838 and 0.4821 of a ring period at tt, ss and ff, with no pulse while gated and none missing.

Ring sized for its extraction
-----------------------------

These notes cover the resize of the ring and the V-to-I for the drawn ring's wiring. The screens named below are scratch decks, built as the vco bench builds its tuning decks (one loaded oscillator, one band at 0.45 V, vmid and vdd − 0.45 V, each level from rest), on Magic's extraction of a scratch build of layout/ring.tcl with the sizes tried. They were run outside the project's benches and are not committed.

Reach short of the window on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows reach_above and reach_below hold every band that the window can take to 1.195 and 0.758 of its centre at the ends of the control range (the plan, section Bandwidth held by band). On the schematic before the resize they failed at tt and ss. The vco bench gave 17.41 and 22.43 % at tt (band 1) and 13.91 and 18.35 % at ss (band 0), and 21.36 and 27.02 % at ff (band 3), on the circuits of 58e6869. The plan's +18.7 and −23.8 % at ss came from an earlier ring with a smaller bank and less current. A DC sweep of the V-to-I at ss gave 0.746 and 1.258 of the centre current at 0.45 and 1.26 V, and band 0's frequency followed about the 0.6th power of its current near the top of the range, because there the inverters and not the starving devices set the edges. The fix is a wider current law and more drive, below.

Extracted ring at 0.73 of its schematic in band 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the first drawing and the schematic's sizes, band 0 at ss ran at 652, 817 and 945 MHz at 0.45 V, vmid and 1.26 V, against 909, 1113 and 1268 MHz on the schematic with its estimated wire loads, and band 15 at 301 against 336 MHz at vmid (vco bench at ss on 00338f6, the extraction against the run of 58e6869). window_margin fell to −23.81 % and the reach to 15.72 and 20.19 %. Before the drawing, a stand-in of 12 fF on each ring node in a scratch copy of the schematic had moved band 0 at ss only to 893 MHz. The drawing puts 17 to 22 fF of wiring on each ring node, and in band 0 the ties hang each MIM's bottom plate on its ring node, so the stand-in was too small.

More current costs reach
~~~~~~~~~~~~~~~~~~~~~~~~

A faster band 0 needs more current, and more current leaves the inverters less time to follow the starving devices, so the reach falls. In the screens at ss, with the drive at twice its first width and the law of Rt = 26 um, band 0 reached +20.09 % at a centre of 964 MHz. With the drive at 2.5 times and 2.3 times the current, it reached +18.84 % at 1126 MHz even with Rt = 22 um. The resize therefore takes all three levers at once: the drive at three times its width, Rt at 16 um, and the pair's tails raised from half to three quarters of the centre current, since at Rt = 18 um with the old tails the law spanned only +38 and −39 % at ss against the ±55 % that the resistors ask.

Latch strength moved the reach
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The weak latch fights every edge, so it slows the ring most where the current is least, which widens the reach. A screen with the latch at a fifth of the inverter ran band 0 at ss at 1216 MHz but reached only +16.17 %, and one with the latch at 0.35 of the inverter ran at 1028 MHz and reached +20.07 %, each against its own current and bank. The latch stays at a quarter of the inverter, and the current makes up the speed.

Bank ratio shrunk by the fixed capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Band 0 at ss must stay at 1085 MHz or more and band 15 at ff at 647.5 MHz or less, so the bank must span about 3.1 between band 0 and band 15 at ss. Wiring and wider drive devices add capacitance that every band carries alike, and the span fell. With the bank at 2.1 times its schematic size, a screen gave band 0 at 1103 MHz and band 15 at 393 MHz at ss, a span of 2.81, and band 15 would have run near 720 MHz at ff. At 2.6 times it gave 1090 MHz at ss and 632 MHz at ff, and at 2.75 times with the final law 1122 and 638 MHz. The bank is 2.85 times its schematic size.

Screens without junction areas
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first screens rewrote the resized devices without their drain and source areas, so the simulator gave them no junction capacitance. They read band 0 at ss about 15 % fast against a screen with the areas and 4 % less current, and were run again with areas of 0.29 um times the width.

Unit count against unit width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The starving rows set each half-stage's width, and every ring node runs on a metal4 track across the stages. More units would have widened each half-stage and lengthened every track, so the current comes from 2.7 times the unit's width in the same 16 units, which grows the rows upward and leaves the tracks as they were. The units then mirror the V-to-I's diode units at 2.7 times their width.

Latch-up rule on the taller stage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the nfet inverter devices at 12 um, the top of each inverter nfet lay about 20 um from the vss rail's taps, and Magic's deck found 24 errors of LU.2 (N-diffusion within 15 um of a P-tap). The script now paints a substrate tap column on each stage's centre line from the vss rail to the top of the inverter nfets, as it already taps the well beside the inverter pfets. DRC and LVS then pass (`signoff run -j 1 signoff/ring.toml`).

Nine-level decks held too short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench sizes each band's nine-level deck from its centre, with the least share of the centre that each level has shown. The wider law puts the bottom level at 0.41 of the centre at ff, against the 0.67 that the schematic gave, so the bottom level held too few periods. Scratch runs of cindel.tuning.measure_curves on the vco bench's netlists of commit 775bf5c at ff, as the model bench calls it, held bands 3 and 15 too short ("7 edges in a level, 10 needed") and ran each deck again with twice the hold. The shares now come from the extracted ring's three points a band (0.41 to 1.21 of the centre, steps sized for 1.41). Band 15 then ran once. Band 3 still ran twice, because its top level, near the V-to-I's clamp, did not settle geometrically within its hold.

Power of the resized oscillator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The resize meets its rows at tt, ss and ff, but the ring and the V-to-I now draw 11.24 mW at tt near 1.12 GHz against 6.31 mW before the drawing and the plan's 5.6 mW, and the whole PLL 13.85 mW against the specification's 15 mW (vco and power benches at tt on commit 775bf5c). The ring's current is 2.7 times its first design's, which band 0 at ss needs on the extraction, and the pair's tails are half as large again for the wider law. The item vtoi-power stays on the pending list with these figures. The datasheet, section Oscillator, gives the resized ring's other figures.

The vbp and vbn contacts both stood 0.75 um left of the starving sink row's first strip. A scratch resize to 20 source units and 16 sink units made the source row the wider, and the vbp contact landed on a drain strip of the source row, which shorted vbp to the starved rail in every half. Both contacts now stand left of the wider row. The same scratch resizes found a 5 nm notch where a switched node's metal2 met its via2 pad at other switch lengths, and the route is now as wide as the pad. Resizes to 12, 20 and 24 source units with other widths, lengths and MIM sides (2.2 to 7.2 um) then built DRC and LVS clean against schematics resized to match.

Loop, power and noise benches
-----------------------------

Power bench measured a band the logic does not use
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power bench looked for the lock voltage deepest inside the control range among bands 0 to 3, so at ff it measured band 3 where the loop bench and the logic use band 5. The loop and noise benches shared a choice that took the band predicted from the centres of bands 0 and 15, which is not the logic's rule either: on the vco bench's centres at ss (tests/cases), N = 14 is predicted in band 6 while the logic settles on band 7. The shared choice now measures the centres beyond the predicted band until two neighbours straddle N·fref, and takes the band whose window holds N with the nearest centre, as the model's search does. Its window test agrees with rtl/cindel_window.sv in Icarus for every count from 300 to 1000 and N = 14 to 28 (unit test). The power bench takes its band from that choice and refines the lock voltage along the band's curve. At tt it settles on band 2 and gives 8.929 mW, as before (`signoff sim signoff/cindel.toml power --corner tt`, commit ab746ac).

Noise bench's kicks drifted off their phases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At fast_high_rc the noise bench's doubled-charge check came to 12.4 % against 1.5 to 2.7 % at tt and the other crossings, with an ISF mean of 0.19 (crossing runs on commit 1e832e7). The bench placed every kick on the unkicked ring's crossings, but each kick moves the kicked ring by its own shift. Where the ISF's mean is large these shifts add up, here to 42 ps, so the last kicks of the sweep and the doubled-charge checks landed up to 0.047 cycles early. That left a gap of 0.084 cycles in the ISF's samples at its steepest part, and the check at phase 0 read the interpolation across the gap as non-linearity. Two more faults sat in the extraction. A crossing that a kick's pulse already reaches counted as settled in the stretch before the kick, which raised the crossings' spread to 313 fs and biased the kicks at phase 0. And at the kicked node's own crossing the shift per charge falls as the charge grows, by 3.3 % of the ISF's peak from 2 fC to 4 fC (design runs of the kicks at fast_high_rc, band 1 at 0.834 V).

A first kicked run now gives the ISF from which the bench predicts the offset that the kicks before each one leave, and the second run moves each kick by it, so every kick lands within 0.0003 cycles of its phase. Crossings from twice the pulse's lead before a kick's centre stay out of the stretch before it, and the kick is 1 fC. The bench fails where the doubled charge departs from the first charge's ISF by more than 5 % of its peak, since a figure from kicks that are not small is not an estimate. The bench's cpu_s at fast_high_rc rose from 171 to 244 with the second kicked run and the band choice's extra centre. The ISF's mean at fast_high_rc stays near 0.16 with the kicks on their phases, so it belongs to the ring there (band 1, locked at 0.834 V) and not to the bench.

.. list-table::
   :header-rows: 1

   * - Noise bench
     - Doubled-charge check (%)
     - Crossings' spread (fs)
     - ISF mean
     - Jitter, ring's part (ps)
   * - fast_high_rc, kicks on the unkicked crossings, commit 58e6869
     - 12.41
     - 313
     - 0.192
     - 11.194, 4.005
   * - fast_high_rc, kicks aimed, commit ab746ac
     - 1.96
     - 5
     - 0.158
     - 11.218, 4.071
   * - ss, kicks aimed, commit ab746ac
     - 1.29
     - 4
     - 0.073
     - 10.707, 4.550

Each row is `signoff sim CONFIG noise --corner C -j 1`, with crossings/cindel.toml for fast_high_rc and signoff/cindel.toml for ss. The jitter is an estimate from the ISF and device noise on the schematic. At ss the figure is the one the release run gave, 10.707 ps.

Loop on the drawn ring before its resize
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drawn ring of commit c08678b (part of merge cf3eb6a) in place of the schematic, the model bench's fits put band 0's centre at 1022 MHz at tt and 817 MHz at ss, so no window holds N = 28 there, and the cold start at N = 28 raised CAL_FAIL. Over the pairs that the windows still hold, the loop moved little, because the ring's gain stayed near the same share of its centre (band 0 at its lock voltage, 428 MHz/V at 1022 MHz at tt and 355 MHz/V at 817 MHz at ss).

.. list-table::
   :header-rows: 1

   * - Model bench, drawn ring, commit cf3eb6a
     - tt
     - ss
     - ff
   * - Pairs in the window, highest N reached
     - 32, 27
     - 15, 21
     - 54, 28
   * - bw_min_mhz, bw_max_mhz
     - 1.517, 2.000
     - 1.528, 1.875
     - 1.899, 2.273
   * - pm_min_deg
     - 56.97
     - 57.26
     - 55.14
   * - relock_us
     - 1.051
     - 1.476
     - 0.751
   * - coldstart_us
     - no lock at N = 28
     - no lock at N = 28
     - 9.746

Each column is `signoff sim signoff/cindel.toml model --corner C -j 1`. The schematic gave 1.667 to 2.005, 1.351 to 1.868 and 1.92 to 2.278 MHz over every ratio in the release run of 1d6bcae.

Loop gain of the ring sized for its extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring sized for its extraction (commit 775bf5c, merged as 715c927) takes a wider current law from the V-to-I, Rref/Rt of 3.2 in place of 1.34, so that each band reaches far enough for the window. Its gain at the lock voltage rose with it, to 732 MHz/V at 1115 MHz in band 0 at ss where the schematic gave about 0.40 of the centre per volt. With the pump constant of 704 and the old filter, the model bench gave crossovers of 2.757 to 3.655 MHz at tt, 2.195 to 3.060 MHz at ss and 3.404 to 4.284 MHz at ff, 1.62 to 1.88 times the schematic's, and margins down to 43.3 degrees. So bandwidth_high and phase_margin failed at every corner.

The filter now follows the gain. R1 falls by 1.75 to 7.66 kOhm, and C1 and C2 grow by 1.75 to 49 pF and 0.82 pF, so the zero and the first pole stay where they were against the crossover and R3 with C3 is unchanged. The pump constant stays at 704, since a lower one would have moved the codes from 19 to 23 that the pump, the detector bench and the walker's assist table are built for. The packet that moves vtune by one step scales as C/Kvco, which both grew by about 1.75, so the walker's table still holds. The model's filter total and the loop gain that the assist and the nominal fits use follow by the same factor (model/parameters.py), and the model's V-to-I clamp follows the V-to-I's new limit near 1.5 times the centre current. C1 takes 28 squares of 29.45 um, about 24,300 um² of cap_mim_m3_1 against 13,900 um² before.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - bandwidth_low, bandwidth_high (MHz)
     - at least 1, at most 3
     - 1.688, 2.259
     - 1.342, 1.898
     - 2.089, 2.641
   * - phase_margin (degrees)
     - at least 50
     - 57.25
     - 58.79
     - 55.29
   * - relock (us)
     - at most 2
     - 1.076
     - 1.501
     - 0.751
   * - cold_start (us)
     - at most 12
     - 9.746
     - 9.896
     - 9.771
   * - reference_spur (dBc)
     - at most −40
     - −80.84
     - −100.60
     - −68.19
   * - lock_typical, lock_corners
     - at least 1
     - 1
     - 1
     - 1
   * - model_agreement (%)
     - at most 20
     - 5.0
     - 7.0
     - 5.3
   * - jitter, an estimate from sensitivities and device noise (ps)
     - at most 15
     -
     - 9.988
     -
   * - power (mW)
     - at most 15
     - 13.857
     -
     -

The model rows come from `signoff sim signoff/cindel.toml model --corner C -j 1` on commit 1e75c34, the model fitted to the blocks with the ring extracted from its layout and the rest as schematics. The loop, noise and power rows come from `signoff sim signoff/cindel.toml BENCH --corner C -j 1` on the same commit, with the whole PLL's transistors and the ring, prescaler and retimer extracted. The loop bench settled in band 2, 0 and 5 at tt, ss and ff, at pump codes 22, 22 and 23. At ss the jitter splits into 9.10 ps from the V-to-I and bias, 2.75 ps from the ring, 2.70 ps from the filter resistors and 1.42 ps from the pump, against 9.42, 4.55, 1.80 and 1.42 ps on the schematic. The filter's share grew with the gain, less than it would have with the old R1 and a lower pump current. The highest crossover, 2.641 MHz at ff, keeps 12 % to its limit and the lowest, 1.342 MHz at ss, 34 %. The logic bench, run once on the same commit, failed none of its 68 checks in 12 cases, and the reset test found no unknown output. The planted fault tests/faults/pump_bit_order.patch still applies to circuits/cp.spice, and with it the model bench at ss gave bandwidth_low = 0.481 MHz (N = 25 in band 0 at code 20, which the reversed bits turn into 8 uA), against 1.342 MHz without it (a copy of commit c3ddb8b with the patch applied). The crossings of the specification's ranges were not run on these circuits.

Crossings on the drawn ring
---------------------------

The model and vco benches ran at the four crossings on the drawn ring, and the clkgate bench at slow_cold (`python3 crossings/run.py --set pll --jobs 3` on commits 586ace8 and ad5cc00). Three rows of the specification missed there, all of them met at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - Row
     - Crossing
     - Figure
     - Limit
   * - bandwidth_low
     - slow_low_rc
     - 0.929 MHz
     - at least 1 MHz
   * - bandwidth_high
     - fast_high_rc
     - 3.077 MHz
     - at most 3 MHz
   * - phase_margin
     - fast_high_rc
     - 49.96°
     - at least 50°
   * - reach_above, reach_below
     - slow_low_rc
     - 14.18 %, 21.87 %
     - at least 19.5 %, 24.2 %

Cause. The drawn ring's gain is 1.62 to 1.88 times the schematic's, and the filter was scaled to put the three corners back inside 1 to 3 MHz, but one pump constant for every band leaves the crossover's spread over bands, corners and crossings wider than the window allows. The reach at slow_low_rc was not analysed.

Fix. The loop's misses were mended by the pump reference's temperature coefficient (section Band and code held over temperature), since the two crossings pair cold with high R and hot with low R, and the model bench met every row at all four crossings on commit 7062cc4. The reach at slow_low_rc was not rerun, since the ring did not change, and stands on signoff/pending as crossings-reach.

The pfdcp bench also ran at slow_cold, where every row was met, and at fast_hot_low, where its start run left the dummy node 8.7 mV from vcp at the end of the run in every sample, beyond the 5 mV band that the settle figure needs. That case stands as crossings-dummy-start, with its cause not yet found.

Band and code held over temperature
-----------------------------------

The logic keeps the band and the count M of its calibration while the loop runs, so a tile that warms or cools after its cold start runs with a band and pump code found at another temperature. The model bench had fitted, calibrated and swept the loop at one temperature, so it never held a band and code across the range. Its rows hold_bandwidth_low, hold_bandwidth_high, hold_phase_margin and hold_reach now do, at ss (found at −40 °C, run at 125 °C) and at ff (found at 125 °C, run at −40 °C), each at the corner's own process, supply, resistors and capacitors. The search is walked over every rounding of its counts, and every ratio that the held window admits is judged with the walker's code.

On the circuits of commit b9b764a, hold_bandwidth_high missed at ff with 3.139 MHz against at most 3 MHz. The case is N = 24 in band 3, held with M = 896 and code 19, where the ring's gain at −40 °C is 1586 MHz/V at 0.681 V. hold_bandwidth_low was 1.000 MHz at ss, on its limit, for N = 28 in band 1 held with M = 850. The margin held, at 52.87° at the least (`signoff sim signoff/cindel.toml model --corner ss,ff` on commit b9b764a).

Cause. The pump code holds Icp·Kvco/N only at the temperature where M was counted. The pump's reference was vmid/R, so Icp·R1 was flat over temperature, while the drawn ring's band centres at ff and 1.89 V rise by 12.2 % (band 14) to 19.8 % (band 1) from 125 to −40 °C, and at ss and 1.71 V by 3.8 % to 6.9 % (the centres that the same runs counted at both ends). A ratio near the bottom of a window held from 125 °C then lies far below the band's new centre, on the steep lower part of its curve, and the code does not follow.

Fix. The pump's reference iref_cp now takes 17.5 µA of its 20 µA at tt and 27 °C from a copy of the β-multiplier's core, whose current rises with temperature, and 2.5 µA from vmid/R as before. Icp·R1 then rises with temperature and falls as the ring's gain rises, so a held code keeps the loop gain nearer its calibration. At tt, iref_cp is 16.3, 20.1 and 24.2 µA at −40, 27 and 125 °C, and Icp·R1 is 0.79 and 1.28 of its 27 °C value at the two ends (operating points of the bias block with the pump's reference diode). The core's current also falls with the resistors' sheet resistance, so the crossings of fast transistors with high R and C and of slow transistors with low R and C gain as well. No row of the logic or the ring changed.

Attempt 1 took 12.5 µA from the core (Xref_out of three units, Xref_core of W = 5.5 µm). It met every row at ss and ff, with hold_bandwidth_high at 2.758 MHz at ff and hold_bandwidth_low at 1.160 MHz at ss (`signoff sim signoff/cindel.toml model --corner ff,ss -j 1` on the tree of commit 45c0cb1). The pfdcp, noise, power and loop benches also held there (`signoff sim signoff/cindel.toml BENCH --corner C` on commit 620cf8d of a side branch with the same bias block): static_phase_error −52.1 to 56.3 ps at tt, −45.4 to 50.3 ps at ss and −49.7 to 20.7 ps at ff, jitter 9.827 ps at ss, power 13.845 mW at tt, and model_agreement 11.3 % at ss and 9.9 % at ff. At the crossings, though, the held band missed: hold_bandwidth_high 3.119 MHz with hold_phase_margin 49.59° at fast_high_rc, and hold_bandwidth_low 0.994 MHz at slow_low_rc (`python3 crossings/run.py --set pll --bench model --bench pfdcp --jobs 2` on commit 45c0cb1, of which the model runs ended). A larger share of the core lowers the cold, high-R case and raises the hot, low-R one, so attempt 2 took 17.5 µA (Xref_out of one unit, Xref_core of W = 8.2 µm).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, before
     - ss, after
     - ff, before
     - ff, after
   * - hold_bandwidth_low, hold_bandwidth_high (MHz)
     - at least 1, at most 3
     - 1.000, 1.905
     - 1.237, 2.367
     - 2.509, 3.139
     - 2.074, 2.591
   * - hold_phase_margin (°)
     - at least 50
     - 58.73
     - 55.27
     - 52.87
     - 55.48
   * - bandwidth_low, bandwidth_high (MHz)
     - at least 1, at most 3
     - 1.421, 1.905
     - 1.767, 2.367
     - 2.086, 2.629
     - 1.730, 2.172
   * - phase_margin (°)
     - at least 50
     - 58.73
     - 55.27
     - 55.33
     - 56.82
   * - relock (µs)
     - at most 2
     - 1.501
     - 1.426
     - 0.751
     - 0.776
   * - cold_start (µs)
     - at most 12
     - 10.021
     - 9.896
     - 9.621
     - 9.696

The figures after the fix come from `signoff sim signoff/cindel.toml model --corner ff,ss -j 1` on commit 7062cc4. On the same bias block (commit fb48170 of a side branch) the other benches held: static_phase_error −44.1 to 49.9 ps at ss and −43.8 to 8.8 ps at ff, dummy_follow at most 39.32 mV at ss and 29.69 mV at ff, dummy_follow_cold 26.05 mV and dummy_settle_cold 1.181 µs (pfdcp at ss and ff), jitter 9.551 ps at ss with 1.449 ps from the pump (noise), power 13.846 mW at tt, and lock with model_agreement 10.6 % at ss and 10.2 % at ff (loop), each from `signoff sim signoff/cindel.toml BENCH --corner C`. The corners' own spread of crossover narrowed, from 1.421 to 2.629 MHz over ss and ff to 1.730 to 2.367 MHz, since ss runs hot and ff cold.

The model bench at the four crossings on commit 7062cc4 (`python3 crossings/run.py --set pll --bench model --jobs 2`) met every row, the held band's rows included. This also mends the loop's misses at the crossings on the drawn ring, bandwidth_low at slow_low_rc and bandwidth_high and phase_margin at fast_high_rc (section Crossings on the drawn ring).

.. list-table::
   :header-rows: 1

   * - Crossing
     - bandwidth_low to bandwidth_high (MHz)
     - phase_margin (°)
     - held, least to greatest (MHz)
     - hold_phase_margin (°)
     - relock (µs)
   * - slow_cold
     - 1.194 to 1.602
     - 60.53
     - 1.256 to 1.676
     - 60.23
     - 1.400
   * - fast_hot_low
     - 2.138 to 2.820
     - 54.22
     - 1.524 to 2.615
     - 55.26
     - 0.826
   * - slow_low_rc
     - 1.306 to 2.035
     - 56.45
     - 1.093 to 2.019
     - 54.60
     - 0.826
   * - fast_high_rc
     - 1.853 to 2.268
     - 56.56
     - 2.383 to 2.807
     - 52.28
     - 1.351

The pfdcp bench at the four crossings on the same circuits (`python3 crossings/run.py --set pll --bench pfdcp --jobs 2` on commit 3222dcc) met its rows at slow_cold and fast_high_rc, with static_phase_error from −64.0 to 80.3 ps. At slow_low_rc, dummy_follow reached 51.21 mV in one of 20 samples against at most 50 mV, where it was 32.51 mV before (commit 0418e30). At ss with low R and 125 °C the core's share makes iref_cp 1.43 times its old value, and the dummy driver must carry the whole code-23 current while a 100 ns pulse steers one source to vcp. At fast_hot_low the start run still left the dummy node 9.0 mV from vcp, against 8.7 mV before. The start case stands on signoff/pending as crossings-dummy-start. The follow case is mended below.

Dummy driver at slow_low_rc
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The worst sample at slow_low_rc was sample 6. Its follow deck, run alone with the output gates and output currents probed, put the node's peak about 10 ns after each switch edge, 48.6 mV as the up pulse began and 51.2 mV as it ended. Through the rest of each 100 ns pulse the node sat within 6 mV of vcp. Code 23 steers about 79 µA there. At each edge the node capacitor took nearly all of it, while the output devices' net current took about 10 ns to rise to it. The driver does not lack capacity, since the steady distance is small. The output's drive sets how long the capacitor takes the current.

The same deck on scratch copies of the circuits compared the two remedies on sample 6.

.. list-table::
   :header-rows: 1

   * - Change
     - dummy_follow, sample 6 (mV)
   * - none (8.5 pF, 20 output units)
     - 51.21
   * - Xdummy_cap w=72 l=72, about 10.8 pF
     - 47.3
   * - Xdummy_cap w=80 l=80, about 13.3 pF
     - 44.3
   * - Xdummy_cap w=90 l=90, about 16.8 pF
     - 41.7
   * - 24 output units
     - 45.8
   * - 28 output units
     - 41.7
   * - 32 output units
     - 38.6

A capacitor of 1.56 times the area gained less than eight more output units, since the larger load also slows the loop that turns the output on. The output's units grow instead. The follow deck, built by cindel.pump.follow_deck with each corner's models and the bench's 20 seeds, then screened 26 and 28 units. It gave back the bench's figures for the present circuit, 51.21 mV at slow_low_rc, 39.32 mV at ss and 26.05 mV at ss with −40 °C and 1.71 V.

.. list-table::
   :header-rows: 1

   * - Output units
     - slow_low_rc (mV)
     - ss (mV)
     - tt (mV)
     - ff (mV)
     - ss, −40 °C, 1.71 V (mV)
   * - 20, before
     - 43.03 to 51.21
     - 32.15 to 39.32
     - 26.82 to 33.90
     - 22.35 to 29.69
     - 18.88 to 26.05
   * - 26
     - 35.80 to 43.56
     - 26.48 to 32.23
     - 22.64 to 29.15
     - 18.60 to 25.38
     - 15.86 to 21.71
   * - 28
     - 34.03 to 41.66
     - 25.20 to 31.22
     - 21.55 to 27.86
     - 17.78 to 24.34
     - 15.20 to 20.98

Attempt 1 gave both output devices 26 units, the fewest that screened under 45 mV at slow_low_rc. They rest at 75.3 µA at tt against 57.9 µA (operating point without mismatch). The start run at ss with −40 °C and 1.71 V settled in 1.181 µs as before.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before
     - Attempt 1
   * - dummy_follow at slow_low_rc (mV)
     - at most 50
     - 43.03 to 51.21
     - 35.80 to 43.56
   * - static_phase_error at slow_low_rc (ps)
     - −150 to 150
     - −33.072 to 44.336
     - −33.026 to 44.260
   * - dummy_follow at ss (mV)
     - at most 50
     - at most 39.32
     - 26.48 to 32.23
   * - static_phase_error at ss (ps)
     - −150 to 150
     - −44.1 to 49.9
     - −44.065 to 49.829
   * - dummy_follow_cold (mV)
     - at most 50
     - 26.05
     - 21.71
   * - dummy_settle_cold (µs)
     - at most 2
     - 1.181
     - 1.181
   * - dummy_follow at tt (mV)
     - at most 50
     -
     - 22.64 to 29.15
   * - static_phase_error at tt (ps)
     - −150 to 150
     -
     - −52.916 to 55.479
   * - power at tt (mW)
     - at most 15
     - 13.846
     - 13.882

The slow_low_rc figures come from `signoff sim crossings/cindel.toml pfdcp --corner slow_low_rc -j 2`, the ss and tt figures from `signoff sim signoff/cindel.toml pfdcp --corner C -j 2`, and power from `signoff sim signoff/cindel.toml power --corner tt -j 1`, each on the circuits of attempt 1. The before column at slow_low_rc is the same command on the circuits without it, and the others are the runs on commit fb48170 (section Band and code held over temperature). The pfdcp bench at ff, the other three crossings and the noise, loop and model benches were not run on the 26 units.

Statements that later runs contradicted
---------------------------------------

Three statements of the datasheet and the comments did not match later runs, or left out what a figure means.

The band-centre drift of up to 9.1 % from −40 to 125 °C at ff came from single-point runs of the ring's schematic. The centre decks on the drawn ring give up to 19.8 % at ff and 1.89 V (datasheet, section Drift of the band centres). The window's top of 1.06 was set from the old figure and is unchanged, and the held band's rows now judge the loop and the reach with the measured drift.

The fb counter's reset-release exception was explained by a ring that stops while the bias is off. The ring does not stop, because the V-to-I holds its bias on its compensation capacitors, so clearing EN gates clk_out without stopping the ring or most of its power. The exception holds because a count is the difference of two samples taken long after the release, and the datasheet, the constraint file and the counter's comment now say so.

The relock figures did not say where their time starts. The model bench times relock from the counters' first load of the new ratio, which the logic testbench places about 9 reference cycles after the RATIO write, and the datasheet now says so.
