* starting guesses for the operating point of the whole extracted channel, whose nets carry the
* schematic's hierarchical names flattened (xcore/xota_tail becomes xcore_xota_tail)
.nodeset v(xchannel.xcore_xota_tail)=1.45 v(xchannel.xcore_xota_fold_out)=0.32 v(xchannel.xcore_xota_fold_ref)=0.32
.nodeset v(xchannel.xcore_xota_stack_n)=0.31 v(xchannel.xcore_xota_vnc)=1.14 v(xchannel.xcore_xota_vbp)={vdd-0.9}
.nodeset v(xchannel.xcore_xota_stack_p)={vdd-0.4} v(xchannel.xcore_xota_vpc)={vdd-1.49} v(xchannel.xcore_xota_mirror)={vdd-0.84}
.nodeset v(xchannel.xcore_xota_source_out)={vdd-0.41} v(xchannel.xcore_xota_source_ref)={vdd-0.41}
.nodeset v(xchannel.xbuffer_ab_n)=1.43 v(xchannel.xbuffer_ab_p)={vdd-1.65} v(xchannel.xbuffer_cascode_n)=0.91
.nodeset v(xchannel.xbuffer_cascode_p)={vdd-1.25} v(xchannel.xbuffer_stack_n)=0.64 v(xchannel.xbuffer_stack_p)={vdd-0.67}
.nodeset v(xchannel.xbuffer_switch_ref)=0.5 v(xchannel.xbuffer_steer)=0.73 v(xchannel.xbuffer_branch_p)={vdd-0.62}
.nodeset v(xchannel.xbuffer_gate_p)={vdd-0.64} v(xchannel.xbuffer_gate_n)=0.65 v(xchannel.xclamp_lift)=0.25
