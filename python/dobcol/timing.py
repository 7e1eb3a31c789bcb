"""Row timing of the column, in clocks of the 6 MHz row clock from the start of a row."""

CLOCK_HZ = 6e6
CLOCK_S = 1 / CLOCK_HZ
ROW_CLOCKS = 50
ROWS = 240
ROW_S = ROW_CLOCKS * CLOCK_S
FRAME_S = ROWS * ROW_CLOCKS * CLOCK_S
# shortest exposure, in rows
EXPOSURE_MIN = 16

SAMPLE_END = 38
HIGH_STEP = 4
LOW_STEP = 17
REST_STEP = 30
# the strobes close on the falling clock edge before the next step
PLUS_STROBE_END = 16.5
MINUS_STROBE_END = 29.5
ZERO_END = 37
RESET_START = 39
RESET_END = 43
DDS_READ = 49
# start of a row's reset hold, which lasts to its release at RESET_END when the exposure is shorter
# than the frame
HOLD_START = 50
EVENTS_READ = 34


def at(row_start, clocks):
    """Time of a clock position within a row that starts at row_start."""
    return row_start + clocks * CLOCK_S
