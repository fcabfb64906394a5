# -----------------------------------------------------------------------------
# registers.py    khoris_ctrl register map for the bench
# -----------------------------------------------------------------------------

CTRL         = 0
STATUS       = 1
BAND         = 2
FINE         = 3
TRIM         = 4
BIST_COUNT   = 5
BIST_DENSITY = 6

# ---- Sequencer states --------------------------------------------------------

RESET   = 0
SETTLE  = 1
BAND_SEARCH = 2
FINE_SEARCH = 3
ALIGN   = 4
ACQUIRE = 5
GEAR    = 6
LOCKED  = 7
OFFSET  = 8

# ---- CTRL fields: bit and width ----------------------------------------------

CTRL_FIELDS = {
    "enable":     (0, 1),
    "ratio":      (1, 6),
    "half_rate":  (7, 1),
    "cal_en":     (8, 1),
    "force_band": (9, 1),
    "force_fine": (10, 1),
    "bist_start": (11, 1),
    "tracking":   (12, 3),
}

# ---- STATUS fields -----------------------------------------------------------

STATUS_FIELDS = {
    "locked":           (0, 1),
    "loss_of_lock":     (1, 1),
    "cal_fail":         (2, 1),
    "range_error":      (3, 1),
    "bist_done":        (4, 1),
    "bist_freq_error":  (5, 1),
    "bist_phase_error": (6, 1),
    "state":            (8, 4),
}


def ctrl_word(**fields):
    word = 0
    for name, value in fields.items():
        bit, width = CTRL_FIELDS[name]
        if not 0 <= int(value) < (1 << width):
            raise ValueError(f"CTRL {name} = {value} does not fit {width} bits")
        word |= int(value) << bit
    return word


def status_fields(word):
    return {name: (word >> bit) & ((1 << width) - 1) for name, (bit, width) in STATUS_FIELDS.items()}


def trim_word(coarse, fine):
    return (coarse << 6) | fine
