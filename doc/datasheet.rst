Cindel datasheet
================

Cindel is an integer-N charge-pump PLL that clocks one tile of a many-tile accelerator. It multiplies a 40 MHz reference by N = 14 to 28, so clk_out runs from 560 MHz to 1.12 GHz, on SKY130 at 1.8 V ± 5 % from −40 to 125 °C. The tile changes its DVFS level by writing a new N while the loop runs. The divider takes the new ratio only at its terminal count, so no divided period is ever short or long.

Every figure in this datasheet comes from the schematic (kit devices with junction areas and estimated wire loads). None comes from an extracted layout, because no block is drawn yet. Each figure names the bench that made it.

Design
------

The reference and the divided clock meet in a tristate phase-frequency detector (pfd) of two static resettable flip-flops with about 300 ps of reset delay, so there is no dead zone. The detector drives a current-steering charge pump (cp). Its up and down sources are steered between the filter and a dummy node that a unity-gain amplifier holds at the filter voltage, and a replica loop sets the down current equal to the up current at that voltage. A 5-bit DAC of 2 µA units sets the pump current, ICP code k giving k × iref_cp / 10.

The filter (lpf) is R1 = 13.4 kΩ in series with C1 = 28 pF, in parallel with C2 = 0.52 pF, followed by R3 = 10 kΩ and C3 = 0.42 pF, all of res_high_po and cap_mim_m3_1. A preset switch ties the pump output to vmid while the loop is held.

The V-to-I converter (vtoi) forces vmid across a res_high_po and steers (vtune − vmid)/Rt through a native-device pair, so the ring current is Iosc = vmid/Rb + (vtune − vmid)/Rt. At a fixed band the frequency therefore follows 1/(R·C) rather than mobility or supply. A current clamp at +37 % of the centre current limits the top of band 0. The ring is three pseudo-differential current-starved stages with weak cross-coupled pairs. Four band bits switch binary-weighted capacitors on all six nodes, MIM for bits 1 to 3 and an NMOS gate capacitor for bit 0, whose unit lies below the MIM's minimum size. Band 0 is the fastest.

Two buffers load the ring alike. divbuf squares the ring output into the divider clock ck, and clkbuf drives clk_out into 250 fF of clock tree through a tapered inverter chain.

The divider is a pulse-swallow design with N = 4·NA + NB. The prescaler is a 4/5 Johnson counter of three true single-phase clocked flip-flops, with its two AND gates merged into the first stage of the flip-flops, as in the dual-modulus prescaler of Polzin et al. (IEEE Transactions on Microwave Theory and Techniques, 2024, sections II-A and II-B). It divides by 5 while mc is high and by 4 otherwise, and falls into its cycle within 5 ring periods from any power-up state. The NA (3 bit) and NB (2 bit) down-counters are clocked by the prescaler output pout. Both load the ratio word only at NA's terminal count. The retimer takes the terminal count tc only on the ring edge that the prescaler phase ph selects, so the feedback edge sits a fixed number of ring periods after the edge that started it. This follows the output flip-flop that resynchronises to the input in Hasenäcker et al., "A Programmable 7 GHz Frequency Divider in a SiGe Bipolar Technology for Highly Linear Fractional-N Ramp Generation", section II.

The bias block is a β-multiplier with start-up for amplifier tails, a res_high_po divider for vmid and a V/R reference iref_cp = vmid/R for the pump. Because the pump current is vmid/R and the filter's R1 is the same resistor type, Icp·R1 is set by a resistor ratio.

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
     - enables the bias, active high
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

Normal operation
----------------

Raise en and hold preset high until the bias has settled. Choose the band whose centre lies nearest N × 40 MHz and set the pump code to ICP = round(20·N·fref/fc), where fc is that band's measured centre. Release preset, and the loop settles within about 0.73 µs at tt and 1.28 µs at ss from a 2 ns phase error (loop bench). To change the DVFS level, write a new N while the loop runs. The counters take it at their next terminal count.

In this release the control logic that searches the band, sets the pump code, walks the ratio and detects lock is not built. Its planned rules are listed under Planned control logic, below.

Per-block figures
-----------------

The figures below are from the schematic at tt, 1.8 V and 27 °C. The oscillator and divider figures come from the vco and divider benches of `signoff run signoff/cindel.toml`, and the pump figures from `signoff sim signoff/cindel.toml pfdcp_check --corner tt`, which has no device mismatch.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Value
     - Budget of the plan
   * - vtoi and ring
     - supply power near 1.12 GHz (band 1)
     - 1.88 mW
     - 2.8 mW
   * - clkbuf
     - supply power into 250 fF, duty cycle, rise and fall
     - 1.42 mW, 49.6 %, 83 ps, 72 ps
     - 1.5 mW, 50 ± 5 %, under 100 ps
   * - divbuf, prescaler, counters, retimer
     - supply power at N = 28, 1.12 GHz
     - 0.228, 0.144, 0.089, 0.015 mW
     - 1.3 mW together
   * - divider
     - retimer setup slack, margin from a load to a change of the ratio word
     - 639 ps, 3.50 ns
     -
   * - cp
     - pump current at code 20, over vcp from 0.45 to 1.35 V
     - 38.95 to 39.68 µA
     - 40 µA
   * - cp
     - up and down mismatch, worst over codes 10, 20, 31 and the control range
     - 0.0005 %
     - under 2 %
   * - cp
     - leakage with both switches off
     - 1.8 pA
     - under 1 nA at 125 °C
   * - pfd and cp
     - static phase error at code 20 with zero input offset
     - −14.5 ps
     - 150 ps with mismatch
   * - whole PLL
     - supply power at 1.12 GHz into 250 fF
     - 4.28 mW
     - 6.1 mW, limit 15 mW

The pump's mismatch is that of the schematic with no device mismatch. The static phase error row of the specification, with 20 mismatch samples, is not built yet.

Planned control logic
---------------------

The logic will run in the reference clock domain and apply these rules, which come from the design review.

* A ratio outside 14 to 28 is refused and the running ratio stays.
* A new ratio is applied only while the loop is locked, as a walk of ±1 steps, each after 8 cycles of held window. A write that arrives during a walk retargets it.
* A ratio more than 20 % from the measured band centre is out of band and starts a new band search. A ratio more than 10 % from the measured centre is also treated as out of band whenever another measured band lies nearer, because the centre drifts with temperature after calibration.
* clk_out is stopped glitch-free before a band search changes the band, and released at lock, so the tile never sees the search frequencies.
* The bias state lasts at least 80 reference cycles, because vmid takes up to 1.7 µs to charge the filter through the preset switch.

Limitations
-----------

* The ring's gain falls towards the top of each band (band 0 at tt from 757 MHz/V at the bottom of the control range to 528 MHz/V at the top, vco bench), so Kvco is 0.556·fc only near the middle of a band. The model must use the measured curves.
* At ss the highest band reaches 1156.5 MHz at the top of the control range, 3.3 % beyond 1.12 GHz, where the plan keeps 5 %.
* vmid settles to 1 % in 1.3 to 1.7 µs once the preset switch connects it to the filter, against 0.26 to 0.31 µs unloaded.
* No block is drawn, so every figure is from the schematic with estimated wire loads. An extracted ring is expected to run slower than its schematic.
