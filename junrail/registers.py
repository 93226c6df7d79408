# ------------------------------------------------------------------
# registers.py  reset values of the controller's loop registers
# ------------------------------------------------------------------

# Pump code for each N, Icp = code x unit current. Band search keeps
# Kv / f nearly the same in every band, so Icp Kv / N, and with it the
# bandwidth, hardly moves with N, and one code serves all four. Code 14
# puts the bandwidth near 9 MHz at tt, and leaves code 15 above it.
PUMP_CODE = {
    12: 14,
    14: 14,
    16: 14,
    18: 14,
}

# div_sel for each N
DIV_SEL = {12: 0, 14: 1, 16: 2, 18: 3}
