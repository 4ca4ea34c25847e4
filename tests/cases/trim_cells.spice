* ------------------------------------------------------------------------------
* trim_cells.spice  --  stand-in divider cell for the trim test
* ------------------------------------------------------------------------------
*
* out = (VIN Gtop + VDDD sum(bit_k / R_k) - iload) / Gsum, with Gsum = 2 S at
* 27 C, so one code moves the output by VDDD / (150 ohm * 2 S) = 4 mV at 1.2 V.
* rtop carries tc1 = 1e-3 /K to make the corner's temperature visible.

.subckt standin_divider top out bottom t0 t1 t2 t3
rtop  top out    1.43 tc1=1e-3
rbot  out bottom 0.83285
rt0   t0  out    150
rt1   t1  out    75
rt2   t2  out    37.5
rt3   t3  out    18.75
.ends standin_divider
