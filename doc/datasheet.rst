Cindel datasheet
================

Cindel is an integer-N charge-pump PLL that clocks one tile of a many-tile accelerator. It multiplies a 40 MHz reference by N = 14 to 28, so clk_out runs from 560 MHz to 1.12 GHz, on SKY130 at 1.8 V ± 5 % from −40 to 125 °C. The tile changes its DVFS level by writing a new N while the loop runs. The divider takes the new ratio only at its terminal count, so no divided period is ever short or long.

The prescaler, the retimer and the ring are drawn, and every bench that uses them simulates the netlist extracted from their layout (devices and wiring capacitance). Every other transistor figure in this datasheet comes from the schematic (kit devices with junction areas and wire loads estimated from a floorplan sketch). The loop's dynamics come from the model, a behavioural loop in ngspice whose blocks are fitted to transistor runs at the same corner. Each figure names the bench that made it.

Design
------

The reference and the divided clock meet in a tristate phase-frequency detector (pfd) of two static resettable flip-flops with about 300 ps of reset delay, so there is no dead zone. Its flip-flops, reset driver and output buffers are four times the logic size, because the threshold spread of minimum devices set most of the static phase error. The detector drives a current-steering charge pump (cp). Its up and down sources are steered between the filter and a dummy node that a unity-gain class-AB amplifier holds at the filter voltage. The amplifier's folded-cascode first stage has a 10 µA tail and drives a pfet and an nfet output whose gates a floating pair holds apart, so the outputs rest at about 75 µA at tt and either can carry many times that while a long pulse steers a whole source to the node. With an 8.5 pF capacitor on the node, long pulses in a search or a relock leave it within 50 mV of vcp. A replica loop sets the down current equal to the up current at that voltage. A 5-bit DAC of 2 µA units sets the pump current, ICP code k giving k × iref_cp / 10.

The driver's bias fits cold with low supply. Its output pfet is a low-threshold device and its floating pfet sits in its own well at its source, so the two output gates and both bias stacks of the floating pair fit under 1.71 V at −40 °C, and every bias stack in the bias block and the pump keeps at least 150 mV across its current source at ss with −40 °C and 1.71 V (189.8 mV at the least, pfdcp bench without mismatch on commit bd43191). While the bias is off, a flag on the bias's unit line holds both output devices off and ties the dummy node to vcp, so after en the node comes within 5 mV of vcp in at most 1.18 µs over 20 mismatch samples at that crossing, inside the sequencer's 2 µs bias wait. The rows dummy_follow_cold and dummy_settle_cold hold both there (Design failures, section Cold and low supply).

The filter (lpf) is R1 = 7.66 kΩ in series with C1 = 49 pF, in parallel with C2, followed by R3 = 10 kΩ and C3, all of res_high_po and cap_mim_m3_1. R1 and C1 were 13.4 kΩ and 28 pF before the ring was drawn, and follow the drawn ring's higher gain by a factor of 1.75, so the zero and the first pole keep their places against the crossover. C2 is the cell's 0.82 pF with the pump's output of about 0.19 pF beside it, about 1.0 pF in all, and C3 is the cell's 0.295 pF with the V-to-I's input of about 0.11 pF and the wires, about 0.42 pF in all. A preset switch ties the pump output to vmid while the loop is held.

The V-to-I converter (vtoi) forces vmid across a res_high_po and steers (vtune − vmid)/Rt through a native-device pair, so the ring current is Iosc = vmid/Rb + (vtune − vmid)/Rt. At a fixed band the frequency therefore follows 1/(R·C) rather than mobility or supply. A current clamp at +37 % of the centre current limits the top of band 0. The output diode that sets the gate of all 96 starving sinks is the V-to-I's main noise source, so the V-to-I is twelve units in parallel with low-threshold nfet mirrors, and a 1.3 pF capacitor inside it holds vmid against the kicks of its twelve input pairs. The ring is three pseudo-differential current-starved stages with weak cross-coupled pairs and low-threshold starving sinks. Four band bits switch binary-weighted capacitors on all six nodes, MIM for bits 1 to 3 and an NMOS gate capacitor for bit 0, whose unit lies below the MIM's minimum size. While a bit is off, a minimum pfet gated by the bit shorts each of its capacitors, so no capacitor node floats and the ring holds its frequency from its first periods. Band 0 is the fastest.

Two buffers load the ring alike. divbuf squares the ring output into the divider clock ck, and clkbuf drives clk_out into 250 fF of clock tree through a tapered inverter chain. clkbuf holds a glitch-free gate. clk_enable passes two flip-flops clocked by the ring and a latch that is open while the clock is low, so clk_out stops and restarts low with whole pulses. The flip-flops and the latch are cleared while en is low, so the gate is closed at every enable whether or not the ring runs, and after en rises the gate waits about ten ring cycles, counted by a small charge pump, while the ring's swing grows.

The divider is a pulse-swallow design with N = 4·NA + NB. The prescaler is a 4/5 Johnson counter of three true single-phase clocked flip-flops, with its two AND gates merged into the first stage of the flip-flops, as in the dual-modulus prescaler of Polzin et al. (IEEE Transactions on Microwave Theory and Techniques, 2024, sections II-A and II-B). It divides by 5 while mc is high and by 4 otherwise, and falls into its cycle within 5 ring periods from any power-up state. The NA (3 bit) and NB (2 bit) down-counters are clocked by the prescaler output pout. Both load the ratio word only at NA's terminal count. The retimer takes the terminal count tc only on the ring edge that the prescaler phase ph selects, so the feedback edge sits a fixed number of ring periods after the edge that started it. This follows the output flip-flop that resynchronises to the input in Hasenäcker et al., "A Programmable 7 GHz Frequency Divider in a SiGe Bipolar Technology for Highly Linear Fractional-N Ramp Generation", section II.

The bias block is a β-multiplier with start-up for amplifier tails, a res_high_po divider for vmid and the pump's reference iref_cp of 20 µA at tt and 27 °C. Of that, 2.5 µA is vmid/R with R of the filter's resistor type, so this share of Icp·R1 is set by a resistor ratio. The other 17.5 µA is a copy of the β-multiplier's core current, which rises with temperature. At tt, iref_cp is 16.3 µA at −40 °C and 24.2 µA at 125 °C, so Icp·R1 is 0.79 of its value at 27 °C when cold and 1.28 when hot (operating points of the bias block with the pump's reference diode). The ring's gain at a given frequency rises as the die cools, so the loop gain moves less when the die's temperature leaves the one at which the band and pump code were found.

Ports
-----

The whole PLL is the subcircuit cindel in circuits/top/cindel.spice.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V ± 5 % and ground
   * - ref
     - input
     - 40 MHz CMOS reference
   * - en
     - input
     - enables the bias, active high, and clears the clock gate while low; low gates clk_out but does not stop the ring, so en is not a power-down
   * - clk_enable
     - input
     - opens the clock gate, active high
   * - preset
     - input
     - ties the filter to vmid while high
   * - band3 to band0
     - input
     - band code, 0 fastest and 15 slowest
   * - icp4 to icp0
     - input
     - pump code, k × 2 µA at the typical corner
   * - n4 to n0
     - input
     - divide ratio N, 14 to 28
   * - clk_out
     - output
     - tile clock into up to 250 fF
   * - fb
     - output
     - divided clock from the retimer, to the control logic
   * - near
     - output
     - the detector's window flag, high while the reference and fb edges lie within about 1 ns, to the control logic
   * - assist_up, assist_down
     - input
     - relock assist from the control logic, which ends at the pins' wire loads until the assist DAC is built

Every signal that the control logic reads or drives is a port of the cell, so you wire cindel_control (rtl/) to cindel as the table below gives. The reference goes to both, ref of the cell and clk_ref of the logic. The logic's reset, register ports and status go to the tile, and clk_out goes to the tile's clock tree.

.. list-table::
   :header-rows: 1

   * - Port of cindel_control
     - Direction at the logic
     - Port of cindel
     - Direction at the cell
   * - clk_ref
     - input
     - ref
     - input
   * - fb
     - input
     - fb
     - output
   * - near
     - input
     - near
     - output
   * - band[3:0]
     - output
     - band3 to band0
     - input
   * - icp[4:0]
     - output
     - icp4 to icp0
     - input
   * - ratio[4:0]
     - output
     - n4 to n0
     - input
   * - preset
     - output
     - preset
     - input
   * - bias_en
     - output
     - en
     - input
   * - clk_enable
     - output
     - clk_enable
     - input
   * - assist_up, assist_down
     - output
     - assist_up, assist_down
     - input
   * - rst_n, reg_write, reg_address, reg_write_data, reg_read_data, lock, lol, cal_fail, ratio_err
     - to and from the tile
     - none
     -
   * - none
     -
     - clk_out, vdd, vss
     - to the tile

The loop and power benches probe fb at the cell's pin. No deck yet runs the logic around the transistor PLL through its pins. That deck comes with the integration views of the plan, section Second stage.

Normal operation
----------------

The control logic (rtl/, top module cindel_control) runs the loop. After rst_n rises it turns the bias on, holds vtune at vmid through the preset switch for 80 reference cycles, searches the band by counting the divided clock, sets the pump code from the count, opens the preset and declares lock after 32 consecutive near flags. clk_out stays low until lock and then starts with a whole pulse. The pump is held at code 0 while the preset is closed, so vtune stays at vmid during the bias state and the search.

To change the DVFS level, write a new N to RATIO while the loop runs. A ratio inside the window of the band in use is walked there in steps of one, and clk_out keeps running. A ratio outside the window gates clk_out, searches again and releases clk_out at lock. A ratio outside 14 to 28 is refused.

Relock assist
-------------

CTRL.RELOCK_ASSIST (bit 4) is clear after reset, and every other figure in this datasheet is with it clear. While you set it, each walk step of one also drives the logic's output assist_up (a step up, to N + 1) or assist_down (a step down) for a charge packet that should move vtune by one ratio step, C·fref/(Kvco·Icp) with C = 29.0 pF, the filter with its pins. The pump code holds Icp·Kvco/N constant, so the packet is about 1.19 µs/N, which the logic rounds to whole reference cycles, 3 cycles for a new ratio of 14 to 18 and 2 cycles for 19 to 28. The packet starts on the first rising reference edge after the counters load the new ratio, 12.5 ns after the ratio and pump code change. A search, a BAND write and an out-of-band write give no packet.

The mode is measured on the model only, where the packet closes the pump's up or down switch with the pump's measured current. The transistor pump has no force input yet, and the transistor PLL (circuits/top/cindel.spice) brings assist_up and assist_down out to pins that end at their wire loads, so they drive nothing there. On the model the assist makes relock slower, not faster.

.. begin table assist

.. Generated by doc/rows.py from the clean-clone CI run of commit 215ddde. Edit the script, not this table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 20

   * - Model figure
     - tt
     - ss
     - ff
     - Limit
   * - worst relock after an in-band ±1 step from the counters' first load, RELOCK_ASSIST clear (µs)
     - 1.076
     - 1.426
     - 0.776
     - at most 2 µs
   * - the same with RELOCK_ASSIST set (µs)
     - 1.176
     - 1.501
     - 0.926
     - at most 1, stretch

.. end table assist

Each relock figure is timed from the counters' first load of the new ratio. The load follows the RATIO write by about 9 reference cycles, for the register, the walker's sequential divide of the new pump code and the presentation on a falling reference edge (the logic testbench's case walk_holdoff_limit presents the ratio 8.5 cycles after the edge that takes the write, and the counters load it half a cycle later). The model bench runs each in-band relock case twice, without the packet and with the packet that the walker's rule places, and prints the worst as relock_us and relock_assist_us. The rows relock and relock_fast read relock_us. The logic bench's case relock_assist walks N = 25 to 23 and back in band 3 with RELOCK_ASSIST set and finds one packet of 50 ns a step, of the step's sign, relock after each walk, and no packet for the search after an out-of-band write. The design runs of the assist are on the Design failures page, section Figures of earlier runs.

The packet's current passes through R1, so while it flows the ring runs faster than the new ratio needs by Kvco·Icp·R1, and the ring gains R1·C·fref ≈ 15 of its periods, half to a whole reference period at the divider. In design runs the loop answered that advance with a phase error of 5 to 12 ns where an unassisted step peaked near 3 ns, and the filter's zero then took longer to bring it inside the 250 ps window. The Design failures page (section Relock assist) lists what was tried. Leave RELOCK_ASSIST clear.

Control logic
-------------

The logic is SystemVerilog in the reference clock domain, synthesised to sky130_fd_sc_hd (`make synth`). The divided clock fb is a second clock domain. Its edge count crosses into the reference domain in Gray code through two flip-flops, and the detector's near flag crosses through two flip-flops.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - input
     - 40 MHz reference, clocks every register but the fb counter
   * - rst_n
     - input
     - turns everything off at once, released through two flip-flops
   * - fb, near
     - input
     - divided clock, counted in Gray code, and the detector's window flag
   * - reg_write, reg_address[2:0], reg_write_data[7:0]
     - input
     - register write, taken on a rising clk_ref edge while reg_write is high
   * - reg_read_data[7:0]
     - output
     - register read of reg_address
   * - band[3:0], icp[4:0], ratio[4:0]
     - output
     - band, pump code and ratio to the analog blocks; pump code and ratio change together on the falling clk_ref edge
   * - preset, bias_en, clk_enable
     - output
     - filter preset, bias enable and clock gate enable
   * - assist_up, assist_down
     - output
     - relock assist packets into the pump's up and down switches, low unless CTRL.RELOCK_ASSIST is set; the transistor pump has no input for them
   * - lock, lol, cal_fail, ratio_err
     - output
     - status, also in STATUS

.. list-table::
   :header-rows: 1

   * - Register
     - Address
     - Fields
     - Reset
   * - RATIO
     - 0
     - N[4:0], 14 to 28; any other value is refused and sets RATIO_ERR
     - 21
   * - CTRL
     - 1
     - EN, AUTO_RELOCK, BAND_OVERRIDE, ICP_OVERRIDE, RELOCK_ASSIST (bits 0 to 4); RELOCK_ASSIST is measured on the model only, since the transistor pump has no force input
     - 0x03
   * - BAND
     - 2
     - BAND[3:0], written only with BAND_OVERRIDE, reads the band in use; a written band replaces the search
     - 8
   * - ICP
     - 3
     - ICP[4:0], written only with ICP_OVERRIDE, reads the code in use, which the pump takes half a reference cycle later
     - 22
   * - STATUS
     - 4
     - LOCK, LOL, CAL_FAIL, RATIO_ERR, CLK_GATED (bits 0 to 4); writing 1 clears LOL and RATIO_ERR
     - 0x10

.. list-table::
   :header-rows: 1

   * - Mode
     - Action
     - Leaves when
   * - RESET
     - bias off, preset closed, band 8, clk_out gated
     - rst_n is released with EN set
   * - BIAS
     - bias on, preset closed
     - 80 reference cycles have passed
   * - SEARCH
     - four binary steps from band 8, then a count of the chosen band and its nearer neighbour, 39 cycles a count with 4 to settle after each band change; with BAND_OVERRIDE, one count of the written band
     - a measured band's window holds the ratio (CODE), or none does (HALT with CAL_FAIL); a legal ratio write or a BAND write starts it again
   * - CODE
     - pump code round(704·N/M) by a sequential divide
     - the code is ready, about 7 cycles
   * - ACQUIRE
     - preset open
     - 32 near flags in a row (LOCKED), or 160 cycles without them (one more SEARCH, then HALT with CAL_FAIL)
   * - LOCKED
     - lock high, clk_out released, ratio walks
     - 4 missed windows outside a step (LOL, then GATE with AUTO_RELOCK or HALT), an out-of-band write or a BAND write (GATE)
   * - GATE
     - clk_out gated, lock low
     - 4 cycles later, to SEARCH
   * - HALT
     - bias on, preset closed, clk_out gated
     - a legal ratio write or a BAND write, to SEARCH
   * - STOP
     - EN cleared, clk_out gated
     - 4 cycles later, to RESET with the bias off

Each count lasts 32 reference cycles after a wait of 4 that lets the ring settle in its new band, plus 2 for the synchroniser, and gives count = 32·fc/(N·fref). A count can read one low or one high depending on the phase of fb against the reference, which at N = 28 is 3.6 % of M, so a band counts into its window from every phase only where the ratio passes the window with the count rounded either way. The logic keeps M = count·N = 32·fc/fref for the band, so the pump code for any ratio is ICP = round(704·N/M) = round(22·N·fref/fc), which holds Icp·Kvco/N across bands and corners at the temperature of the count. The band and M stay in use while the die warms or cools, and the pump's reference, which rises with temperature, keeps the crossover of a held code inside 1 to 3 MHz over −40 to 125 °C (model rows hold_bandwidth_low, hold_bandwidth_high and hold_phase_margin). A ratio is in band while 0.85·M ≤ 32·N ≤ 1.06·M. The window is the measured reach of a band less the drift of a centre between calibration and use and the count error of 3 %. The top of the window is 1.06 and not the plan's 1.09. It was set from a band-centre drift of up to 9.1 % from −40 to 125 °C at the ff process, measured on the ring's schematic before the ring was drawn, where the plan allowed 6 %. The drawn ring drifts more (section Drift of the band centres), and the reach rows and the held band's rows judge the window with it. Inside the window the pump code runs from 19 to 23, and 22 at a band's centre.

A new ratio is applied only in lock, as a walk of ±1 steps. Each step waits until the window flag has held for 8 reference cycles, and a write that arrives during a walk retargets it. The register block presents each step's ratio, and with it the new pump code, on the falling edge of the reference, so the word never changes within 3 ns of a load at the counters. After each step the lock detector ignores the window until it has held for 8 cycles again, so a flag that returns and drops while the loop settles is not a loss of lock. It gives up after 160 cycles and then counts misses again.

A legal ratio write during SEARCH, CODE, ACQUIRE or HALT starts the search again at the new ratio, and a count in flight is discarded, because it was made at the old ratio. A search takes about 6 µs (236 reference cycles at N = 28 in the unit testbench), so if you write RATIO more often than that while the loop is not locked, the search never ends. Wait for LOCK or CAL_FAIL before you write again.

With CTRL.BAND_OVERRIDE set, the band you write to BAND replaces the search. The search then makes one count of that band, and the pump code comes from that count. A BAND write while locked clears LOCK and ends any walk, gates clk_out, and after 4 cycles counts the new band and enters ACQUIRE with the code from that count. LOL is not set. The band reaches the ring only after clk_out is gated and the preset has closed. A BAND write during SEARCH, CODE, ACQUIRE or HALT starts the search again, as a ratio write does. If the written band's window does not hold the ratio, the logic raises CAL_FAIL. Setting BAND_OVERRIDE alone changes nothing, since BAND holds the band in use until you write it.

Clearing CTRL.EN gates clk_out first and turns the bias off 4 reference cycles later, so the gate closes while the ring still runs. Clearing EN or holding rst_n low gates clk_out but does not stop the ring. The V-to-I holds its bias on its compensation capacitors, so the ring runs on and draws most of its running power. EN is not a power-down. A hard reset (rst_n low) turns the bias off at once and may cut the last clk_out pulse, and the tile is reset with it. Writes in the first two reference cycles after rst_n rises are lost, because reset is released through two flip-flops.

Layout of the control logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic is placed and routed by the stock OpenROAD flow on sky130hd. `make flow` runs flow/run.py, which takes rtl/ through the flow with flow/config.mk and flow/constraint.sdc, keeps its results, logs and reports in build/flow/, and then times the routed design with its extracted parasitics at the slow and fast corners. The flow bench of signoff/cindel.toml runs the same script, and `make logic-plot` draws the picture below from the routed GDS.

The flow repairs and times two corners, slow on the kit's sky130_fd_sc_hd__ss_100C_1v60 Liberty and fast on sky130_fd_sc_hd__ff_n40C_1v95, with a derate of 0.95 early and 1.05 late on cells and wires at both. Both corners use the one extraction that the platform's OpenRCX rules give, at nominal wire resistance and capacitance, and no slow or fast wire corner. The repair aims at 0.3 ns of setup slack and 0.1 ns of hold slack, and the port budgets are set again once the clock tree is built, so that they count from the registers' mean clock arrival.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Value
     - Reason
   * - clk_ref
     - 25 ns
     - 40 MHz reference
   * - fb
     - 6.25 ns
     - the fastest ring, 2187.8 MHz at ff in band 0 with vtune at the rail, over the least ratio of 14 is 6.40 ns, rounded down to a quarter of the reference period
   * - register inputs, all outputs
     - 10 ns outside the block, no hold margin, 10 fF on each output
     - the register interface and the analog blocks are taken as neighbours on the same reference tree
   * - Gray count into the reference domain
     - at most 6.25 ns, no hold check
     - one fb period keeps the sampled bits within one count
   * - reset release at the fb counter
     - at most 25 ns, no hold check
     - a count is the difference of two samples of the fb counter taken long after the release, so a bit that leaves reset one fb edge late only moves a start value that cancels
   * - near and rst_n into their synchronisers
     - at most 10 ns, no hold check
     - asynchronous inputs, each through two flip-flops

.. list-table::
   :header-rows: 1

   * - Routed figure
     - Value
   * - cells, without fill and tap cells
     - 2418, of which 274 flip-flops
   * - cell area
     - 23430 µm², and 861 µm² of tap cells
   * - block
     - 234.8 × 234.8 µm
   * - utilisation of the core
     - 46 %
   * - worst setup slack, slow / fast
     - 0.529 / 1.886 ns
   * - worst hold slack, slow / fast
     - 0.335 / 0.150 ns
   * - violations after detailed routing
     - 0
   * - run time, 2 cores
     - 745 s, 1279 CPU-s

The figures come from the flow bench on commit 0e881da (`signoff sim signoff/cindel.toml flow --corner tt -j 2`), on the extracted layout. The register block reads the automatic pump code from the ratio walker's rising-edge copy, so the read path to reg_read_data has a whole reference period. The worst setup path now runs from the walker's falling-edge code register to the icp output, which leaves half a reference period less the 10 ns output budget, as the ratio output does. The worst hold check is the removal of the synchronised reset at a frequency counter register at the fast corner. Routing took most of the run time, 179 s of global routing with its pin access and 412 s of detailed routing.

.. image:: img/logic_layout.png

Drawn cells
-----------

The prescaler and the retimer are drawn in Magic from the kit's device generators by the scripts layout/prescaler.tcl and layout/retimer.tcl, and `make layout` writes their GDS to build/layout/. Each cell has one row of pfets over an n-well and one row of nfets, with the gates facing a channel of metal1 tracks between the rows, metal2 straps from the drains, and vdd and vss rails on metal1 with the well and substrate taps under them. vss is the only substrate tie. The clock ck runs on metal1 tracks along the channel to every clocked gate. The ports (vdd, vss, ck, mc, pout, ph for the prescaler and vdd, vss, ck, ph, tc, fb for the retimer) are labelled on metal1.

The configuration signoff/prescaler.toml checks both cells with Magic's full rules and the kit's KLayout deck, matches them to their schematics with Netgen, and runs the divider bench on the extracted cells driving the schematic counters (row divider_extracted).

.. list-table::
   :header-rows: 1

   * - Cell
     - Transistors
     - Size
     - Wiring capacitance
   * - prescaler
     - 43
     - 22.9 × 9.5 µm, 218 µm²
     - 51.1 fF
   * - retimer
     - 23
     - 85.4 µm²
     - 24.1 fF

The drawn prescaler is slower than its schematic, because its wiring carries about twice the estimated wire load (7.1 fF on q3 against 2 fF). From a ring edge to pout it takes 436 ps at ss against 324 ps on the schematic, and the retimer's setup slack falls from 557 to 421 ps at ss. Both cells still divide every scheduled period correctly at 1.35 GHz at ss and at 1.5 and 1.9 GHz at tt and ff.

.. image:: img/prescaler_layout.png

.. image:: img/retimer_layout.png

The ring is drawn by layout/ring.tcl from the same generators. Its three stages sit in a row in the order 1, 3, 2, so that the feedback from stage 3 to stage 1 is a neighbour's wire. Each stage is one half drawn once and placed twice, mirrored about the stage's centre line, so the six ring nodes see equal wire. A half holds, from the top, the vdd rail, the starving pfet row of 16 units, the inverter and latch pfets, a channel where the drains meet, the inverter and latch nfets, the starving nfet row and the vss rail, and under them the band bank with its switches, ties and MIMs, the MIMs' top plates on the ring node. vbp, vbn and the band lines run once along the row, and each ring node runs on its own metal4 track, three over the inverters' pfets and three over their nfets, ordered by phase. Every device size sits in one block at the top of the script, and the floorplan follows it. signoff/ring.toml checks the cell as signoff/prescaler.toml does and holds the row ring_range_high on the range bench, and every bench of the whole PLL simulates the ring's extraction.

.. list-table::
   :header-rows: 1

   * - Ring port
     - Layer
     - Place
   * - vdd, vss
     - metal1
     - rails along the row, vdd joined at the left end
   * - vbp, vbn, band0 to band3
     - metal2
     - lines along the row, labelled at the left end
   * - out_p, out_n
     - metal4
     - the ring tracks of stage 3 in the middle of the row

The first drawing, before the ring was sized for its extraction, ran at about 0.62 of its bare schematic, because each ring node carried 15.7 to 18.9 fF of wiring besides its coupling to its switched nodes (the Design failures page, section Drawn ring). The section Oscillator below gives the sizes and figures of the drawn ring as it is now.

.. image:: img/ring_layout.png

LEF views of the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make lef` writes a LEF abstract of each drawn cell to build/lef/, with Magic's own writer run by layout/lef.tcl on the GDS that `make layout` builds. The script takes the port order from the cell's subcircuit in circuits/, marks vdd and vss as power and ground and the cell's outputs as outputs, and writes the cell as a block with no site. Each pin carries every shape of its net on every layer, and every other shape lies under an obstruction on its own layer. The lef check of signoff/prescaler.toml and signoff/ring.toml judges each abstract against its layout, and passed for all three cells (`signoff run -j 1 signoff/prescaler.toml --only lef` and the same for signoff/ring.toml, on commit d98e510). The views are built, not committed, and `make test` builds them before the sign-off.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size in the LEF (µm)
     - Pins, in order
     - Outputs
   * - prescaler
     - 22.90 × 9.53
     - vdd, vss, ck, mc, pout, ph
     - pout, ph
   * - retimer
     - 10.30 × 8.30
     - vdd, vss, ck, ph, tc, fb
     - fb
   * - ring
     - 88.86 × 112.62
     - vdd, vss, vbp, vbn, band3, band2, band1, band0, out_p, out_n
     - out_p, out_n

The size is the box of every layer, n-well included, so it can exceed the drawn metal by the well's overhang.

Oscillator
----------

The oscillator is the V-to-I (circuits/vtoi.spice) and the drawn ring (circuits/ring.spice, drawn by layout/ring.tcl). Every bench simulates Magic's extraction of the ring, with the schematic V-to-I, bias and buffers around it, and the ring's sizes were chosen on that extraction. The drawing puts 17 to 22 fF of wiring on each ring node, and in band 0 the ties hang each MIM's bottom plate on its ring node, so the ring carries about 2.7 times the current of its first design and its band bank is 2.85 times as large. The V-to-I's law is wider than the plan's, so that each band the window can take reaches 1.195 and 0.758 of its centre at the ends of the control range.

Sizes for the extraction
~~~~~~~~~~~~~~~~~~~~~~~~

Each of the six half-stages holds the devices below. To resize the ring, change circuits/ring.spice and the size block at the top of layout/ring.tcl together, then run ``make layout`` and ``signoff run -j 1 signoff/ring.toml``, which checks DRC, LVS and the row ring_range_high. On commit 8614505 that run ended SIGNOFF PASS, with ring_range_high at 1350.9 MHz at ss and a cell area of 10,007 µm².

.. list-table::
   :header-rows: 1

   * - Device
     - Size (µm)
     - Reason
   * - starving source, pfet
     - 16 units of W 13.5, L 0.3
     - each unit 2.7 times the V-to-I's vbp diode unit, for the current that the wiring needs
   * - starving sink, low-threshold nfet
     - 16 units of W 5.4, L 0.3
     - each unit 2.7 times the V-to-I's vbn diode unit
   * - inverter pfet and nfet
     - W 30 and 12, L 0.15
     - three times the first sizes, so that band 0 still follows its current at the top of the control range
   * - weak latch pfet and nfet
     - W 7.5 and 3, L 0.15
     - a quarter of the inverter
   * - band bank, bit 0
     - gate capacitor W 7.1, L 0.8, switch W 2.85
     - half of bit 1
   * - band bank, bits 1 to 3
     - MIM sides 4.36, 6.28 and 9.01, switches W 2.85, 5.7 and 11.4
     - 2.85 times the first bank, so that band 15 at ff stays under 647.5 MHz
   * - V-to-I tune resistor Rt
     - res_high_po W 0.5, L 16, twelve copies
     - Rref/Rt of 3.2, a law of about ±40 % of the centre current at ss
   * - V-to-I pair tails
     - tail_source W 9, sum_source W 21
     - tails at three quarters of the centre current keep the pair linear over the wider law
   * - V-to-I clamp
     - limit_source W 17
     - caps the ring's current near 1.5 times the centre, just beyond the control range

Tuning on the extracted ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vco bench on commit 775bf5c (``signoff sim signoff/cindel.toml vco --corner C -j 1`` at tt, ss and ff) gives the figures below, all on the extracted ring. The rows reach_above and reach_below take every band that the window can take for some N = 14 to 28 on either rounding of its count.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - range_low, lowest band at 0.45 V (MHz)
     - at most 560
     - 229.8
     - 204.5
     - 256.4
   * - range_high, highest band at vdd − 0.45 V (MHz)
     - at least 1120
     - 1740.8
     - 1350.9
     - 2367.2
   * - band_overlap, least overlap of adjacent bands (%)
     - at least 1
     - 86.16
     - 58.27
     - 131.07
   * - window_margin, least margin on the rounded counts (%)
     - at least 0
     - 4.58 at N = 25
     - 2.69 at N = 28
     - 4.58 at N = 14
   * - reach_above, least reach of a window band above its centre (%)
     - at least 19.5
     - 26.91 in band 1
     - 21.28 in band 0
     - 33.36 in band 3
   * - reach_below, least reach of a window band below its centre (%)
     - at least 24.2
     - 43.25 in band 1
     - 32.83 in band 0
     - 55.91 in band 3
   * - ring_drift (%)
     - at most 0.05
     - 0.001
     - 0.001
     - 0.000
   * - band 0 centre at vmid (MHz)
     - at least 1085 at ss
     - 1393.0
     - 1113.8
     - 1842.2
   * - band 15 centre at vmid (MHz)
     - at most 647.5 at ff
     - 450.5
     - 342.5
     - 620.4
   * - band 0 with vtune at vdd, on the V-to-I's clamp (MHz)
     - 
     - 1758.6
     - 1377.6
     - 2379.2
   * - ring and V-to-I power near 1.12 GHz (mW)
     - 5.6 at tt, the plan's budget
     - 11.24 in band 2
     - 8.51 in band 0
     - 15.28 in band 5

On the same commit, the noise bench at ss estimates 8.30 ps of jitter from sensitivities and device noise (V-to-I and bias 7.39 ps, ring 2.15 ps, filter resistors 2.49 ps, pump 1.83 ps), and the power bench gives the whole PLL 13.85 mW at tt. The clock gate bench at ss gives a shortest clk_out pulse of 0.4598 of a ring period. The sections Per-block figures and Jitter give figures of the ring before it was drawn.

Extracted ring against its schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives each frequency of the extracted ring as a share of the bare schematic of the same sizes, with no wire loads. Both come from the vco bench on commit 775bf5c at each corner, the schematic with ``--schematic``. The extracted ring runs at 0.59 to 0.71 of its schematic in band 0 and at 0.88 to 0.90 in band 15, because the wiring is a larger part of band 0's capacitance. The share grows towards the top of the control range, where the inverters' own delay, which the wiring does not change, is a larger part of the period.

.. list-table::
   :header-rows: 1

   * - Band and vtune
     - tt (MHz)
     - ss (MHz)
     - ff (MHz)
   * - band 0 at 0.45 V
     - 817.4 of 1314.3, 0.622
     - 748.2 of 1183.2, 0.632
     - 894.1 of 1507.0, 0.593
   * - band 0 at vmid
     - 1393.1 of 2046.6, 0.681
     - 1113.8 of 1629.2, 0.684
     - 1842.2 of 2740.6, 0.672
   * - band 0 at vdd − 0.45 V
     - 1740.7 of 2469.0, 0.705
     - 1350.9 of 1906.9, 0.708
     - 2367.2 of 3396.8, 0.697
   * - band 15 at 0.45 V
     - 229.8 of 257.3, 0.893
     - 204.5 of 227.3, 0.900
     - 256.4 of 288.7, 0.888
   * - band 15 at vmid
     - 450.5 of 504.2, 0.893
     - 342.5 of 379.9, 0.901
     - 620.4 of 701.7, 0.884
   * - band 15 at vdd − 0.45 V
     - 608.9 of 680.3, 0.895
     - 447.0 of 494.9, 0.903
     - 867.9 of 980.5, 0.885

Drift of the band centres
~~~~~~~~~~~~~~~~~~~~~~~~~

A band's centre rises as the die cools, most at ff and at the high supply. The table gives the rise of each band's frequency at vmid from 125 to −40 °C on the extracted ring, the least and the greatest over the 16 bands. Band 14 or band 6 rises least and band 1 most. The ff and ss rows at the corners' own resistors and capacitors come from the centre decks of the model bench (``signoff sim signoff/cindel.toml model --corner ss,ff`` on commit b9b764a), which counts the centres at both ends of the range, and ff at 1.71 V from the same bench at the crossing fast_hot_low (``python3 crossings/run.py --set pll --bench model`` on commit 7062cc4). The tt rows and ss at 1.89 V come from the same centre decks run outside signoff with the corner's header moved to that supply and temperature, on the netlists of commit 45c0cb1. The bias change after commit b9b764a touches only the pump's reference, so the centres are the same on the present circuits.

.. list-table::
   :header-rows: 1

   * - Process, resistors and capacitors
     - Rise at 1.71 V (%)
     - Rise at 1.89 V (%)
   * - ff, low
     - 8.8 to 15.9
     - 12.2 to 19.8
   * - tt, typical
     - 4.8 to 8.7
     - 8.4 to 12.8
   * - ss, high
     - 3.8 to 6.9
     - 7.7 to 10.9

Oscillator gain by band
~~~~~~~~~~~~~~~~~~~~~~~

The gain falls across each band. The table gives each band's centre fc at vmid (MHz) and its gain (MHz/V) as the slope from 0.45 V to vmid and from vmid to vdd − 0.45 V, from the same three points of the vco bench on commit 775bf5c. Below vmid the gain is 0.81 to 1.00·fc per volt at ss and 0.92 to 1.09 at tt, and above vmid 0.53 to 0.75·fc at ss and 0.55 to 0.78 at tt, against the plan's 0.556·fc. The model bench measures nine points of each band it needs.

.. list-table::
   :header-rows: 1

   * - Band
     - tt: fc, gain below and above vmid
     - ss
     - ff
   * - 0
     - 1393.1, 1279 and 773
     - 1113.8, 903 and 585
     - 1842.2, 1915 and 1061
   * - 1
     - 1199.0, 1152 and 717
     - 962.7, 823 and 547
     - 1579.2, 1714 and 983
   * - 2
     - 1111.8, 1099 and 691
     - 875.0, 779 and 525
     - 1497.4, 1653 and 957
   * - 3
     - 978.2, 990 and 639
     - 773.0, 705 and 486
     - 1309.8, 1479 and 883
   * - 4
     - 905.1, 932 and 609
     - 703.8, 657 and 459
     - 1226.3, 1398 and 845
   * - 5
     - 812.0, 846 and 564
     - 634.7, 599 and 426
     - 1093.4, 1262 and 781
   * - 6
     - 775.1, 816 and 547
     - 596.4, 571 and 409
     - 1061.5, 1230 and 767
   * - 7
     - 705.2, 747 and 509
     - 545.6, 525 and 381
     - 959.1, 1119 and 712
   * - 8
     - 663.0, 708 and 486
     - 509.2, 495 and 362
     - 905.7, 1060 and 681
   * - 9
     - 610.8, 654 and 454
     - 471.7, 460 and 339
     - 829.1, 974 and 635
   * - 10
     - 587.2, 633 and 442
     - 448.0, 441 and 326
     - 807.6, 951 and 624
   * - 11
     - 546.0, 589 and 415
     - 418.8, 412 and 307
     - 746.2, 880 and 584
   * - 12
     - 524.6, 569 and 402
     - 398.7, 395 and 295
     - 723.2, 854 and 570
   * - 13
     - 491.4, 533 and 379
     - 375.5, 372 and 280
     - 673.2, 797 and 536
   * - 14
     - 478.1, 520 and 372
     - 361.5, 360 and 272
     - 662.4, 784 and 530
   * - 15
     - 450.5, 490 and 352
     - 342.5, 341 and 258
     - 620.4, 735 and 500

The top of band 0 at ss runs at 1350.9 MHz at vdd − 0.45 V and at 1377.6 MHz with vtune at the supply, on the V-to-I's clamp. The divider bench walks every ratio at 1.35 GHz at ss and ramps up to 1.45 GHz there, above that clamp, and the modulus bench clocks the prescaler at 1.45 GHz at ss.

Per-block figures
-----------------

The page `Rows at every corner <rows.rst>`_ gives every row of the specification and of the project at tt, ss and ff, with its limit, its least, typical and greatest figure, whether it was met, and the netlist and bench that it came from. doc/rows.py generates it from the values and the report that a sign-off run leaves, and the page in this release comes from the release run of commit 1d6bcae. The same script writes the tables of this section, of the relock assist and of the jitter from the same run, between their markers in this file, so their figures change only with a run. ``make rows ROWS_LABEL="..."`` writes them all again from the run in build/signoff/.

The transistor figures come from the schematic, with the ring, the prescaler and the retimer from their extracted layout wherever a bench uses them.

.. begin table blocks

.. Generated by doc/rows.py from the clean-clone CI run of commit 215ddde. Edit the script, not this table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 20

   * - Figure
     - tt
     - ss
     - ff
     - Limit or budget of the plan
   * - ring and V-to-I supply power near 1.12 GHz, vco bench (mW)
     - 11.174
     - 8.451
     - 15.206
     - 5.6
   * - clkbuf supply power into 250 fF, vco bench (mW)
     - 1.49
     - 1.362
     - 1.637
     - 1.5
   * - clk_out duty cycle, vco bench (%)
     - 52.44
     - 53.76
     - 50.98
     - 50 ± 5
   * - clk_out rise, 20 to 80 %, vco bench (ps)
     - 73.5
     - 87.3
     - 61.8
     - under 100
   * - clk_out fall, 20 to 80 %, vco bench (ps)
     - 71
     - 91.3
     - 54.1
     - under 100
   * - shortest clk_out pulse across enable changes and power-up, clkgate bench (share of the ring period)
     - 0.4749
     - 0.4612
     - 0.486
     - at least 0.45
   * - static phase error, mean ± 3σ of 20 mismatch samples, pfdcp bench (ps)
     - −52.916 to 55.479
     - −44.065 to 49.829
     - −43.788 to 8.764
     - −150 to 150 ps
   * - dummy node's distance from vcp in 20 mismatch samples, pfdcp bench (mV)
     - 22.64 to 29.15
     - 26.48 to 32.23
     - 18.6 to 25.38
     - at most 50 mV
   * - whole PLL supply power at 1.12 GHz into 250 fF, power bench (mW)
     - 13.882
     -
     -
     - at most 15 mW
   * - divider fmax, the ramp's top where nothing failed, divider bench (MHz)
     - 2000
     - 1450
     - 2000
     - the corner's top band
   * - retimer setup slack, divider bench (ps)
     - 541.1
     - 420.8
     - 435.7
     - above 0

.. end table blocks

Some figures come from the measurement scripts and make targets while designing, outside any sign-off run, at tt without mismatch.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Budget of the plan
   * - cp
     - pump current at code 20 over vcp from 0.45 to 1.35 V (cindel/pump.py)
     - 39.00 to 39.69 µA
     - 40 µA
   * - cp
     - up and down mismatch at codes 17 to 22 over the control range (cindel/pump.py)
     - below 0.001 %
     - under 2 %
   * - pfd
     - ref to up and fb to dn delays, reset pulse, near window (cindel/pump.py)
     - 173 ps, 172 ps, 321 ps, 920 ps
     - 250 ps reset, about 1 ns window
   * - control logic
     - cells after synthesis to sky130_fd_sc_hd (`make synth` on the logic of commit e4bdf7d)
     - 2118
     -

The clock buffer's last stage is a 33 µm pfet in four fingers and an 11.5 µm nfet in two, and the NAND before it has folded devices too, so clk_out and second carry about half the junction of single fingers. Its slowest edge is the rise at slow_cold, where the pfet is weakest, and the fall at ss, where the nfet is. On the schematic ring both stay under 93 ps in the vco bench at tt, ss and the four crossings, and in a scratch copy of its deck at ff. With the extracted ring the vco bench gave at most 93.1 ps, at slow_cold, where the ring runs at 843 MHz, and 1.490 mW at tt (commit d98e510, the Design failures page, section Clock buffer edge at the slow, cold crossing).

The loop's dynamics come from the model bench, which fits the blocks at each corner and then sweeps model/loop.py's open-loop gain over every (N, band) pair inside the window and runs the behavioural loop, with the pump code ICP = round(704·N/M).

.. begin table model

.. Generated by doc/rows.py from the clean-clone CI run of commit 215ddde. Edit the script, not this table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 20

   * - Model figure
     - tt
     - ss
     - ff
     - Limit
   * - least crossover over the window (MHz)
     - 1.766
     - 1.767
     - 1.73
     - at least 1 MHz
   * - greatest crossover over the window (MHz)
     - 2.221
     - 2.367
     - 2.172
     - at most 3 MHz
   * - least phase margin, with half a reference period of delay (°)
     - 57.43
     - 55.26
     - 56.82
     - at least 50 °
   * - (N, band) pairs inside the window
     - 38
     - 29
     - 49
     -
   * - least crossover with the band and code found at the other end of the temperature range (MHz)
     -
     - 1.237
     - 2.073
     - at least 1 MHz
   * - greatest crossover with the band and code found at the other end of the temperature range (MHz)
     -
     - 2.367
     - 2.591
     - at most 3 MHz
   * - least phase margin with the band and code found at the other end of the temperature range (°)
     -
     - 55.26
     - 55.48
     - at least 50 °
   * - worst relock after an in-band ±1 step, from the counters' first load of the new ratio (µs)
     - 1.076
     - 1.426
     - 0.776
     - at most 2 µs
   * - worst cold start of N = 14, 21, 28 (µs)
     - 9.771
     - 9.896
     - 9.696
     - at most 12 µs
   * - reference spur from the pump's ripple (dBc)
     - −80.49
     - −82.05
     - −76.41
     - at most −40 dBc
   * - model bench CPU, fits included (s)
     - 659.5
     - 666.2
     - 1085.3
     - 600 by the plan

.. end table model

The model's filter is the kit's lpf cell with the pump's output and the V-to-I's input beside it, each measured by an AC run at the corner, so the model sees the same C2 and C3 as the transistor loop.

The crossing runs of the model (Crossing runs page) came before the pump's class-AB dummy driver, so they are stale. In them the least crossover at any crossing was 1.042 MHz, at slow_low_rc (crossing run of commit 0418e30).

Jitter
------

The jitter is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and its devices are silent in a transient. The noise bench runs at ss, at the band and vtune that give 1.12 GHz at N = 28. It takes the ring's impulse sensitivity from 50 small charge kicks in one transient of the loaded transistor ring (an inner node and an output node, mapped onto the others by symmetry), and the ring's device noise from .noise at 24 bias points of the cycle, flicker included. The V-to-I and bias noise is referred to vtune by .noise and multiplied by the measured oscillator gain. The pump's noise is weighted by its measured on-time at lock, and the filter resistors' thermal noise passes through the filter's transfer function. model/noise.py shapes each source with the loop's gain from model/loop.py at that corner and integrates from 10 kHz to 20 MHz. The detector's timing noise, the divider, the retimer and the reference are not in the sum.

.. begin table jitter

.. Generated by doc/rows.py from the clean-clone CI run of commit 215ddde. Edit the script, not this table.

.. list-table::
   :header-rows: 1
   :widths: 40 12 20

   * - Source
     - Jitter at ss (ps rms)
     - Budget of the plan (ps)
   * - V-to-I and bias
     - 8.764
     - 10
   * - ring
     - 2.318
     - 5
   * - pump
     - 1.449
     - 2 with the detector
   * - filter resistors
     - 2.634
     - 2
   * - total, limit 15
     - 9.551
     - 11.6

.. end table jitter

The V-to-I's flicker still sets the jitter. Its output diode sets the gate voltage of all 96 starving sinks of the ring, so its relative flicker becomes the whole ring's current noise, while the sinks' own noise averages over 96 devices. Twelve units in parallel, with low-threshold nfet mirrors and sinks, brought the estimate from 78.4 ps in the first design to 11.19 ps at ss (Design failures, section Jitter attempts), and the pump code's constant of 704, which widens the loop, to 10.71 ps on the schematic ring. On the drawn ring, sized for its extraction with its wider current law and the filter that follows its gain, the estimate is 9.551 ps at ss in the clean-clone CI run of commit 215ddde, of which the V-to-I and bias give 8.76 ps. It was 10.545 ps before the pump's reference took its temperature coefficient, which widens the loop at ss, since ss runs at 125 °C. The jitter at tt and ff was not run on these circuits, since the row is set at ss. Below the flicker, a white floor of the V-to-I referred to vtune remains, which only more current or a lower Kvco would lower. The free-running phase noise of the ring with its V-to-I is −87.5 dBc/Hz at 1 MHz and −108.8 dBc/Hz at 10 MHz in the same run.

.. image:: img/phase_noise_ss.png

Limitations
-----------

* The ring's gain falls towards the top of each band, so no single share of fc gives Kvco across a band. The model and model/loop.py use the measured nine-point curve of each band.
* The least window margin, on the logic's integer test with the count rounded either way, is 2.69 % at tt and ss and 4.58 % at ff in the clean-clone CI run of commit 215ddde, on the drawn ring. The count can read one low or one high by the start phase, so a smaller margin would let some start phases end a cold start in CAL_FAIL.
* A band centre rises as the die cools, by up to 19.8 % from 125 to −40 °C at ff and 1.89 V, 12.8 % at tt and 10.9 % at ss (section Drift of the band centres). The band and its count stay in use over such a drift. The pump's reference rises with temperature to hold the loop's crossover, which the model rows hold_bandwidth_low, hold_bandwidth_high and hold_phase_margin check at ss and ff.
* A hard reset may cut the last clk_out pulse. Clear CTRL.EN first when the tile can see the clock.
* CTRL.RELOCK_ASSIST is measured on the model only, where it makes relock slower. The transistor pump has no force input for its packets, since inputs into the pump's switches would also change the matching that sets the static phase error, and the transistor PLL's pins assist_up and assist_down end at their wire loads.
* Only the prescaler, the retimer and the ring are drawn. The V-to-I, bias, detector, pump, filter, buffers and counters are simulated from their schematics with estimated wire loads, and they too will slow or shift once drawn. The detector and pump are the next blocks to draw.
* The jitter is an estimate from the ring's impulse sensitivity and device noise, not a simulated random jitter. The detector's timing noise, the divider, the retimer and the reference are not in it.
* Beyond tt, ss and ff, each block's shortest bench runs outside CI at four crossings of the supply, temperature, transistor and passive ranges (Crossing runs page). On the present circuits the model bench met every row at all four, the held band's rows included, with crossovers from 1.093 to 2.820 MHz and a least margin of 52.28° (commit 7062cc4). The vco runs at all four crossings and the clkgate run at slow_cold are from commits 586ace8 and ad5cc00 on the same ring, and the reach rows miss at slow_low_rc there (14.18 % and 21.87 %). The pfdcp bench at the four crossings (commit 3222dcc) met its rows at slow_cold and fast_high_rc. At slow_low_rc, dummy_follow reached 51.21 mV in one of 20 samples against 50 mV, since the pump's reference runs high there. With 26 output units in the dummy driver it came to 43.56 mV (`signoff sim crossings/cindel.toml pfdcp --corner slow_low_rc -j 2`). At fast_hot_low the start run left the dummy node 9.0 mV from vcp, and that miss is open on signoff/pending. The other crossing runs predate the drawn ring.
* The loop bench starts the pump's class-AB dummy driver away from rest, and the dummy node then kicks vcp by about 5 mV in the first 20 ns, which raised model_agreement at ss from 5.3 to 10.1 % (Design failures, section Pump power attempts). In the chip the driver settles within the sequencer's 2 µs bias wait, before the pump runs, which the pfdcp bench's start run checks (row dummy_settle_cold).
