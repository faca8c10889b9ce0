# Each row begins and ends with a tap, because only a tap keeps the side rules at an
# open row end. tapcell places a checkerboard with each row's taps at twice the
# distance given.
tapcell -tapcell_master $::env(TAP_CELL_NAME) -endcap_master $::env(TAP_CELL_NAME) \
  -distance [expr {$::env(QU_HV_TAP_PITCH) / 2.0}]
