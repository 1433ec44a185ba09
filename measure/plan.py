"""Clock, tone plan and the fixed test-mode correction, shared by the decks' post-processing."""

import math

CLOCK = 8e6                  # bench clock
UPDATE = CLOCK / 2           # one update every two phases
CENTRE = CLOCK / 8           # the channel lands at DC

# Filter bench: (name, frequency in Hz, differential amplitude in V). Negative is the lower side.
# The image at exactly -1.00 MHz reverses its sign halfway (FLIPPED), because it lands on the output's
# Nyquist frequency together with the rotation pattern of switch charge. The tone at -1.10 MHz gives
# the image's I/Q mirror, which lands inside the channel at +0.1 MHz, clear of every other tone.
TONES = [
    ("inband_0p85", 0.85e6, 2e-3),
    ("inband_0p95", 0.95e6, 2e-3),
    ("inband_1p05", 1.05e6, 2e-3),
    ("inband_1p15", 1.15e6, 2e-3),
    ("low_0p4", 0.40e6, 2e-3),
    ("high_1p6", 1.60e6, 2e-3),
    ("image", -1.00e6, 5e-3),
    ("image_1p1", -1.10e6, 5e-3),
]
INBAND = [name for name, _, _ in TONES if name.startswith("inband")]
OUT_OF_CHANNEL = ["low_0p4", "high_1p6", "image"]
FLIPPED = ["image"]
MIRROR_TONE = "image_1p1"

# Samples dropped after EN, after the image's sign reversal and after NARROW rises. What is left of the
# pole's transients is fitted, and dropping more moved no figure by more than 0.1 kHz or 0.01 dB.
SETTLE = 8e-6
FLIP_SETTLE = 2e-6
MODE_SETTLE = 2e-6

# Nominal pole of the unit ratio C_H : C_R = 18 : 3, and 18 : 2 with NARROW high
ALPHA_NOMINAL = 18 / 21
ALPHA_NARROW = 18 / 20


def window(alpha, frequency=CENTRE, update=UPDATE):
    """Response of the integration window (weight alpha in PA, 1 in PB) to a tone, against DC."""
    period = 1 / update
    omega = 2 * math.pi * frequency
    if omega == 0:
        return 1.0

    def part(start, stop):
        return (complex(math.cos(omega * stop), math.sin(omega * stop)) - complex(math.cos(omega * start), math.sin(omega * start))) / (1j * omega)

    charge = alpha * part(0, period / 2) + part(period / 2, period)
    return abs(charge) / ((1 + alpha) / 2 * period)


def sawtooth_mean(alpha):
    """Mean over whole updates of a held history capacitor at a DC input, against its end-of-PB value."""
    step = (1 - alpha) / (1 + alpha)          # PB charge over C_H, end-of-PB value 1
    start_pa = alpha
    end_pa = alpha + alpha * step
    return ((start_pa + end_pa) / 2 + (end_pa + 1) / 2) / 2


def test_correction_db(alpha=ALPHA_NOMINAL):
    """dB to add to the test-mode DC gain, read as the mean over whole updates, to predict the centre gain."""
    return 20 * math.log10(window(alpha) / sawtooth_mean(alpha))


# The datasheet's fixed corrections, rounded from test_correction_db() at the nominal poles
TEST_CORRECTION_DB = -0.24
TEST_CORRECTION_NARROW_DB = -0.45
