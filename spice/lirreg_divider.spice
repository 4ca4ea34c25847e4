* ------------------------------------------------------------------------------
* lirreg_divider.spice  --  compensated rhigh divider with 4-bit trim
* ------------------------------------------------------------------------------
* Trim segments sit at the VSS end, where a thin-oxide switch gated from VDDD
* has its full Vgs. A closed switch takes its segment out, so a higher code
* gives a higher output (3.3 to 3.9 mV a code at typical).

.subckt lirreg_divider VOUT VFB VSS TRIM0 TRIM1 TRIM2 TRIM3 TAPH TAPL

* ---- upper half and its feed-forward capacitor ------------------------------
* The power-good taps take the bottom 13.8 of the upper half's 183.3 squares,
* 4.17 % and 7.53 % of the lower half at code 8, so the comparator trips at
* 96 % of the target rising and 93 % falling at every code. The top segment
* is 0.2 um short for the two extra pairs of heads.
XRT    VOUT  TAPH  VSS         rhigh w=1u  l=162.57u
XRPH   TAPH  TAPL  VSS         rhigh w=1u  l=5.9u               $ hysteresis, 96 to 93 %
XRPL   TAPL  VFB   VSS         rhigh w=1u  l=7.31u              $ rising threshold, 96 %
XCF    VOUT  VFB   cap_cmim    w=15u l=15u                    $ R_top C_ff = R_bot C_in, with the power-good input on the tap

* ---- lower half ---------------------------------------------------------------
* The upper segments are shortened from 8:4:2 so that the switch resistance
* they trade at each carry leaves every code step within 3.3 to 3.9 mV.
XRB    VFB   N3    VSS         rhigh w=1u  l=168u
XR3    N3    N2    VSS         rhigh w=1u  l=8.39u            $ 8 LSB
XR2    N2    N1    VSS         rhigh w=1u  l=4.18u            $ 4 LSB
XR1    N1    N0    VSS         rhigh w=2u  l=4.47u            $ 2 LSB
XR0    N0    VSS   VSS         rhigh w=4u  l=4.7u             $ 1 LSB

* ---- trim switches, 5 um for under 1 mV of drift ------------------------------
XS3    N3    TRIM3 N2    VSS   sg13_lv_nmos w=5u  l=0.13u ng=1
XS2    N2    TRIM2 N1    VSS   sg13_lv_nmos w=5u  l=0.13u ng=1
XS1    N1    TRIM1 N0    VSS   sg13_lv_nmos w=5u  l=0.13u ng=1
XS0    N0    TRIM0 VSS   VSS   sg13_lv_nmos w=5u  l=0.13u ng=1

* ---- wire load inside the divider --------------------------------------------
CW1    VFB   VSS   30f
.ends lirreg_divider
