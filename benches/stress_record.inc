* ------------------------------------------------------------------------------
* stress_record.inc  --  nodes of the sg13_hv stress record
* ------------------------------------------------------------------------------
* Control lines, included before the transient. The bench writes the same list
* to stress.dat after its run, for scripts/stress_post.tcl. Each node appears
* once, because wrdata names a complex vector by writing its name twice.

set wr_singlescale
set wr_vecnames

* supplies and pass device
set stress_nodes = ( v(vin) v(vddd) v(vout) v(xdut.gate) v(xdut.xcore.sense) v(xdut.xcore.la)

* enable lines and the nets their gates switch
+ v(xdut.xcore.bon) v(xdut.xcore.boff) v(xdut.xcore.aon) v(xdut.xcore.aoff)
+ v(xdut.xcore.ao) v(xdut.xcore.itail) v(xdut.xcore.isink) v(xdut.xcore.ibuf)
+ v(xdut.xcore.iceil) v(xdut.xcore.ilg) v(xdut.xcore.xamp.vcn) v(xdut.xcore.xadp.nf)

* level shifters, the keeper by its two end nodes
+ v(xdut.xcore.xsw.bias_inb) v(xdut.xcore.xsw.bias_ind) v(xdut.xcore.xsw.bias_x) v(xdut.xcore.xsw.bias_y)
+ v(xdut.xcore.xsw.bias_k1) v(xdut.xcore.xsw.bias_k15)
+ v(xdut.xcore.xsw.amp_inb) v(xdut.xcore.xsw.amp_ind) v(xdut.xcore.xsw.amp_x) v(xdut.xcore.xsw.amp_y)
+ v(xdut.xcore.xsw.amp_k1) v(xdut.xcore.xsw.amp_k15)
+ v(xdut.xcore.xsw.gate_inb) v(xdut.xcore.xsw.gate_ind) v(xdut.xcore.xsw.gate_x) v(xdut.xcore.xsw.gate_y)
+ v(xdut.xcore.xsw.gate_k1) v(xdut.xcore.xsw.gate_k15)

* release nand and clamp drive
+ v(xdut.xcore.bgood) v(xdut.xcore.xsw.release_n) v(xdut.xcore.xsw.release_s) v(xdut.xcore.xsw.clamp_off)

* bias core, start-up and bias good
+ v(xdut.xcore.xbias.x) v(xdut.xcore.xbias.g1) v(xdut.xcore.xbias.nd)
+ v(xdut.xcore.xbias.su) v(xdut.xcore.xbias.sup)
+ v(xdut.xcore.xbias.vbg) v(xdut.xcore.xbias.bgn) v(xdut.xcore.xbias.ng) v(xdut.xcore.xbias.ngf)

* power-good comparator
+ v(vref) v(xdut.xcore.ipg) v(xdut.xcore.taph) v(xdut.xcore.tapl)
+ v(xdut.xcore.xpg.tl) v(xdut.xcore.xpg.cin) v(xdut.xcore.xpg.n1) v(xdut.xcore.xpg.d)
+ v(xdut.xcore.xpg.n2) v(xdut.xcore.xpg.gb) v(xdut.xcore.xpg.g)
+ v(xdut.xcore.xpg.pgb) v(xdut.xcore.xpg.ns) )

save $stress_nodes
