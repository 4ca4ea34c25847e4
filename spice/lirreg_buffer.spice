* ------------------------------------------------------------------------------
* lirreg_buffer.spice  --  PMOS source follower driving the pass gate
* ------------------------------------------------------------------------------
* The block also holds two replicas of its follower, each beside it in the same
* 5 um fingers: one (four fingers) sets the amplifier's mirror gate from D1, the
* other (one finger) is the follower's place in the current-limit replica stack.

.subckt lirreg_buffer VIN VSS AO GATE IBUF AON D1 MG LA ILIM

* ---- pull-up, diode fed by the bias floor and the adaptive mirror --------------
XMBD   IBUF  IBUF  VIN   VIN   sg13_hv_pmos w=2u  l=1u  ng=2
XMBU   GATE  IBUF  VIN   VIN   sg13_hv_pmos w=8u  l=1u  ng=8    $ x4, 8 uA floor

* ---- follower, body tied to source so its Vsg stays under 0.9 V --------------
XMBF   VSS   AO    GATE  GATE  sg13_hv_pmos w=40u l=0.5u ng=8

* ---- mirror-gate replica: 4 follower fingers on an eighth of the pull-up ------
* At 1/8 of the current and half the follower's width it runs at 1/4 of the
* follower's current density: MG sits lower, the amplifier mirror sees less of
* the adaptive swing on D1 and the slow adaptive loop gain falls from 0.60 to
* 0.42 (slow_cold, 5 mA, loop bench). One mismatch sample at 1 mA still
* latches (doc/failures/adaptive-loop-mismatch.md, signoff/pending).
XMRF   VSS   D1    MG    MG    sg13_hv_pmos w=20u l=0.5u ng=4
XMRB   MG    IBUF  VIN   VIN   sg13_hv_pmos w=1u  l=1u  ng=1

* ---- current-limit replica of the follower, 7.2 uA from ILIM ---------------
XMR2   ILIM  ILIM  LA    LA    sg13_hv_pmos w=5u  l=0.5u ng=1

* ---- disable ------------------------------------------------------------------
XMBX   IBUF  AON   VIN   VIN   sg13_hv_pmos w=1u  l=0.5u ng=1
.ends lirreg_buffer
