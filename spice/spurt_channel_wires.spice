* spurt_channel estimated bias-line loads

* Only benches of the channel as a netlist read these. They reach into the
* instance xdut by name, so the drawn channel's extraction replaces them.
cw_iref xdut.iref_p     0 20f
cw_ibb  xdut.ibias_buf  0 10f
cw_ibc  xdut.ibias_comp 0 10f
