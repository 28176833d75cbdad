* starting guesses for the operating point, on the extracted names of the core (x1/n becomes x1_n)
* and the schematic names of the buffer and clamp. Newton, gmin stepping and the transient fallback
* often fail on the extracted core from a cold start. Levels under the pmos devices follow the supply
.nodeset v(xchannel.xcore.xota_tail)=1.45 v(xchannel.xcore.xota_fold_out)=0.32 v(xchannel.xcore.xota_fold_ref)=0.32
.nodeset v(xchannel.xcore.xota_stack_n)=0.31 v(xchannel.xcore.xota_vnc)=1.14 v(xchannel.xcore.xota_vbp)={vdd-0.9}
.nodeset v(xchannel.xcore.xota_stack_p)={vdd-0.4} v(xchannel.xcore.xota_vpc)={vdd-1.49} v(xchannel.xcore.xota_mirror)={vdd-0.84}
.nodeset v(xchannel.xcore.xota_source_out)={vdd-0.41} v(xchannel.xcore.xota_source_ref)={vdd-0.41}
.nodeset v(xchannel.xbuffer.ab_n)=1.43 v(xchannel.xbuffer.ab_p)={vdd-1.65} v(xchannel.xbuffer.cascode_n)=0.91
.nodeset v(xchannel.xbuffer.cascode_p)={vdd-1.25} v(xchannel.xbuffer.stack_n)=0.64 v(xchannel.xbuffer.stack_p)={vdd-0.67}
.nodeset v(xchannel.xbuffer.switch_ref)=0.5 v(xchannel.xbuffer.steer)=0.73 v(xchannel.xbuffer.branch_p)={vdd-0.62}
.nodeset v(xchannel.xbuffer.gate_p)={vdd-0.64} v(xchannel.xbuffer.gate_n)=0.65 v(xchannel.xclamp.lift)=0.25
