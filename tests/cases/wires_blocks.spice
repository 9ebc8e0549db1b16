* Two blocks' own extractions
.subckt left_block VIN GND SENSE OUT
C0 OUT GND 10f
C1 OUT VIN 2f
C2 inner OUT 3f
C3 SENSE GND 1f
.ends
.subckt right_block VOUT GND IN
C0 IN GND 4f
C1 IN VOUT 1f
.ends
