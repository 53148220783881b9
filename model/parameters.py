"""Cindel loop parameters"""

# Frequency plan
REFERENCE_HZ = 40e6
RATIO = 28
KVCO_PER_HZ = 0.556
PUMP_UNIT_A = 2e-6
PUMP_CODE_AT_CENTRE = 22

# Detector and divider
PFD_RESET_S = 250e-12
DIVIDER_DELAY_S = 100e-12

# Lock judgement
WINDOW_S = 250e-12
LOCK_CYCLES = 20
PHASE_STEP_S = 2e-9

# In-band window of the logic, 0.85 M <= 32 N <= 1.06 M
# Narrow the top from 1.09 to 1.06, because a band centre at the ff process
# drifted by 9.1 % from -40 to 125 C on the ring's schematic, where the plan
# allowed 6 %. The drawn ring drifts more, which the held band's rows judge.
WINDOW_LOW = 0.85
WINDOW_HIGH = 1.06

# Filter capacitance that a step of vtune charges, C1 49 pF, C2 0.82 pF, C3 0.295 pF,
# the pump's 0.19 pF and the V-to-I's 109 fF, and about 30 fF of wire
FILTER_TOTAL_F = 50.4e-12

# Kvco that the drawn ring gives the loop, the plan's 0.556 fc per volt times 1.74. Its wider
# current law raised the crossover by 1.62 to 1.88 over the corners (model bench at tt, ss and
# ff on the ring sized for its extraction), and the filter's R1 fell and its capacitors grew by
# 1.75 to match, so the assist's packets and the nominal loop keep their length and bandwidth.
LOOP_KVCO_PER_HZ = 0.556 * FILTER_TOTAL_F / 29.0e-12

# Relock assist, a packet from the first rising reference edge after the counters load
# the new ratio, rounded to whole reference cycles, which gave a shorter worst relock on
# the model at tt and ss than half cycles
ASSIST_DELAY_CYCLES = 1
ASSIST_QUANTUM_HALF_CYCLES = 2

# Stimulus edges and source impedance
EDGE_S = 30e-12
SOURCE_OHM = 100.0


def pump_code(ratio, centre_hz):
    """Pump code that holds Icp Kvco / N across bands: round(22 N fref / fc)."""
    return int(round(PUMP_CODE_AT_CENTRE * ratio * REFERENCE_HZ / centre_hz))


def pump_current(code):
    """Pump current of a code in 2 uA units."""
    return code * PUMP_UNIT_A


def oscillator_gain(centre_hz):
    """Kvco in Hz per volt, 0.556 fc per volt."""
    return KVCO_PER_HZ * centre_hz


def lock_voltage(ratio, centre_hz, vmid):
    """vtune where fc + Kvco (vtune - vmid) = N fref."""
    return vmid + (ratio * REFERENCE_HZ - centre_hz) / oscillator_gain(centre_hz)


def bits(value, width):
    """Bits of value, MSB first."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"{value} does not fit in {width} bits")
    return [(value >> position) & 1 for position in reversed(range(width))]


def reference_period():
    """Reference period in seconds."""
    return 1.0 / REFERENCE_HZ
