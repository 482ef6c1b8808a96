# ----------------------------------------------------------------------------
# retention.py    deep-sleep retention supply
# ----------------------------------------------------------------------------

# Level of vdda in deep sleep. The regulator holds it within 5 %, so the
# benches check the critical charge at 0.95 V_RET and the hold at 0.95 V_RET
# less 100 mV.
V_RET      = 1.06                      # V
TOLERANCE  = 0.05
HOLD_STEP  = 0.100                     # V, hold margin below the low end
QCRIT_STEP = 0.020                     # V, margin of the low end over V_Q8


def low_end(level=V_RET):
    return (1.0 - TOLERANCE) * level


def hold_level(level=V_RET):
    return low_end(level) - HOLD_STEP
