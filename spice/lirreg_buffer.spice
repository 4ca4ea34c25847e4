* ------------------------------------------------------------------------------
* lirreg_buffer.spice  --  PMOS source follower driving the pass gate
* ------------------------------------------------------------------------------

.subckt lirreg_buffer VIN VSS AO GATE IBUF AON

* ---- pull-up, diode fed by the bias floor and the adaptive mirror --------------
XMBD   IBUF  IBUF  VIN   VIN   sg13_hv_pmos w=2u  l=1u  ng=1
XMBU   GATE  IBUF  VIN   VIN   sg13_hv_pmos w=8u  l=1u  ng=1    $ x4, 8 uA floor

* ---- follower, body tied to source so its Vsg stays under 0.9 V --------------
XMBF   VSS   AO    GATE  GATE  sg13_hv_pmos w=40u l=0.5u ng=4

* ---- disable ------------------------------------------------------------------
XMBX   IBUF  AON   VIN   VIN   sg13_hv_pmos w=1u  l=0.5u ng=1
.ends lirreg_buffer
