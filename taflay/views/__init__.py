# ==========================================================================================
# taflay/views/__init__.py: the hand-over views of the biquad
# ==========================================================================================

# Each pin's direction, which the symbol, the LEF and the datasheet share. VCM is a level that
# the block both draws from and feeds, so it is inout like the rails.
DIRECTIONS = {
    "IN1":  "in",
    "IN2":  "in",
    "IN3":  "in",
    "IOUT": "out",
    "IB1":  "in",
    "IB2":  "in",
    "IB3":  "in",
    "IB4":  "in",
    "VCM":  "inout",
    "VDD":  "inout",
    "VSS":  "inout",
}
