.subckt bodvane_core VIN VOUT GND SENSE
xleft VIN GND SENSE mid left_block
xright VOUT GND mid right_block
xwmid mid GND cparasitic c=40f
xwmidout mid VOUT cparasitic c=5f
xwsense SENSE GND cparasitic c=20f
.ends bodvane_core
