# Antenna repair with a margin

# Repair the global routes against 70 % of each antenna ratio. The detailed routes differ from
# them, and each diode that the detailed router needs after its first pass costs it a new pin
# access and another route of the changed nets.
repair_antennas -ratio_margin 30 -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT)
check_placement -verbose
