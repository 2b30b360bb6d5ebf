* Goosteer warm start: the operating point solved once, then handed on as nodesets
*
* From scratch, an operating point of the whole circuit takes dynamic gmin stepping, 500 to
* 1100 Newton iterations: the core with ideal bias lines and the bias block alone each solve
* in under 100, but not the two together. This file solves it once, at the deck's own corner,
* mismatch sample and code, and makes every node outside the core (the outputs, the bias
* lines, the bias block and the output loops) a nodeset at the value found. Later operating
* points at other codes then converge in 15 to 70 Newton iterations. A nodeset only starts
* the Newton iteration at its value and is released before it converges, so every figure is
* still that of the fully solved operating point. The core's own nodes are left out: they
* move with the code, and pinned at code 8's values they sent codes 1 to 7 back to gmin
* stepping.
*
* Include it after the circuit and before the bench's own .control section, whose commands
* run after this one's. The starting values below are the typical corner's (extracted core,
* mismatch sample 1, code 8), rounded to a millivolt; they only serve the first solution.
* The values handed on carry six digits: at ss_cold, nodesets rounded to a millivolt fell
* back to gmin stepping.

* outputs and their loads
.param ws1=0.572
.nodeset v(outp)={ws1}
.param ws2=0.570
.nodeset v(outn)={ws2}
.param ws3=0.572
.nodeset v(xloadp.ground)={ws3}
.param ws4=0.570
.nodeset v(xloadn.ground)={ws4}
* bias lines and gate biases
.param ws5=0.571
.nodeset v(xdut.vbm)={ws5}
.param ws6=0.612
.nodeset v(xdut.vbn)={ws6}
.param ws7=0.541
.nodeset v(xdut.vbp)={ws7}
.param ws8=0.575
.nodeset v(xdut.vcm)={ws8}
.param ws9=1.012
.nodeset v(xdut.vcm1)={ws9}
.param ws10=0.880
.nodeset v(xdut.vcn)={ws10}
.param ws11=0.286
.nodeset v(xdut.vcp)={ws11}
.param ws12=0.532
.nodeset v(xdut.vgpn)={ws12}
.param ws13=0.533
.nodeset v(xdut.vgpp)={ws13}
.param ws14=0.497
.nodeset v(xdut.vtail)={ws14}
* bias block
.param ws15=0.118
.nodeset v(xdut.xbias.core_source)={ws15}
.param ws16=0.000
.nodeset v(xdut.xbias.sense)={ws16}
.param ws17=0.618
.nodeset v(xdut.xbias.servo_mirror)={ws17}
.param ws18=0.215
.nodeset v(xdut.xbias.servo_tail)={ws18}
.param ws19=0.292
.nodeset v(xdut.xbias.stack_ndrain)={ws19}
.param ws20=0.866
.nodeset v(xdut.xbias.stack_pdrain)={ws20}
.param ws21=0.296
.nodeset v(xdut.xbias.unit_drain)={ws21}
.param ws22=0.350
.nodeset v(xdut.xbias.vcm1_foot)={ws22}
.param ws23=0.313
.nodeset v(xdut.xbias.vcn_foot)={ws23}
.param ws24=0.848
.nodeset v(xdut.xbias.vcp_head)={ws24}
.param ws25=0.482
.nodeset v(xdut.xbias.vn_long)={ws25}
.param ws26=0.592
.nodeset v(xdut.xbias.vng)={ws26}
.param ws27=0.386
.nodeset v(xdut.xbias.vpg)={ws27}
.param ws28=0.699
.nodeset v(xdut.xbias.ycopy)={ws28}
.param ws29=0.306
.nodeset v(xdut.xbias.ycopy_drain)={ws29}
.param ws30=0.599
.nodeset v(xdut.xbias.yr)={ws30}
* output loops: level shifts and integrators
.param ws31=0.263
.nodeset v(xdut.xcmfb.reference)={ws31}
.param ws32=0.262
.nodeset v(xdut.xcmfb.sense_n)={ws32}
.param ws33=0.258
.nodeset v(xdut.xcmfb.sense_p)={ws33}
.param ws34=0.365
.nodeset v(xdut.xcmfb.shift_gate)={ws34}
.param ws35=0.532
.nodeset v(xdut.xcmfb.zero_n)={ws35}
.param ws36=0.533
.nodeset v(xdut.xcmfb.zero_p)={ws36}
* the loops' amplifiers
.param ws37=0.029
.nodeset v(xdut.xcmfb.xamp_n.boost)={ws37}
.param ws38=0.284
.nodeset v(xdut.xcmfb.xamp_n.boost_common)={ws38}
.param ws39=0.232
.nodeset v(xdut.xcmfb.xamp_n.reference_drain)={ws39}
.param ws40=0.232
.nodeset v(xdut.xcmfb.xamp_n.sense_drain)={ws40}
.param ws41=0.638
.nodeset v(xdut.xcmfb.xamp_n.tail_reference)={ws41}
.param ws42=0.637
.nodeset v(xdut.xcmfb.xamp_n.tail_sense)={ws42}
.param ws43=0.756
.nodeset v(xdut.xcmfb.xamp_n.turn)={ws43}
.param ws44=0.029
.nodeset v(xdut.xcmfb.xamp_p.boost)={ws44}
.param ws45=0.268
.nodeset v(xdut.xcmfb.xamp_p.boost_common)={ws45}
.param ws46=0.231
.nodeset v(xdut.xcmfb.xamp_p.reference_drain)={ws46}
.param ws47=0.233
.nodeset v(xdut.xcmfb.xamp_p.sense_drain)={ws47}
.param ws48=0.636
.nodeset v(xdut.xcmfb.xamp_p.tail_reference)={ws48}
.param ws49=0.633
.nodeset v(xdut.xcmfb.xamp_p.tail_sense)={ws49}
.param ws50=0.757
.nodeset v(xdut.xcmfb.xamp_p.turn)={ws50}
* trim cells
.param ws51=0.298
.nodeset v(xdut.xcmfb.xtrim_n.dn)={ws51}
.param ws52=0.876
.nodeset v(xdut.xcmfb.xtrim_n.dp)={ws52}
.param ws53=0.288
.nodeset v(xdut.xcmfb.xtrim_p.dn)={ws53}
.param ws54=0.869
.nodeset v(xdut.xcmfb.xtrim_p.dp)={ws54}

* The nodes in the order of ws1 to ws54. The circuit is parsed again (reset) so that the
* nodesets take the new values; a reset also drops options set by earlier commands.
.control
op
let warm_index = 0
foreach node outp outn xloadp.ground xloadn.ground xdut.vbm xdut.vbn xdut.vbp xdut.vcm xdut.vcm1 xdut.vcn xdut.vcp xdut.vgpn xdut.vgpp xdut.vtail xdut.xbias.core_source xdut.xbias.sense xdut.xbias.servo_mirror xdut.xbias.servo_tail xdut.xbias.stack_ndrain xdut.xbias.stack_pdrain xdut.xbias.unit_drain xdut.xbias.vcm1_foot xdut.xbias.vcn_foot xdut.xbias.vcp_head xdut.xbias.vn_long xdut.xbias.vng xdut.xbias.vpg xdut.xbias.ycopy xdut.xbias.ycopy_drain xdut.xbias.yr xdut.xcmfb.reference xdut.xcmfb.sense_n xdut.xcmfb.sense_p xdut.xcmfb.shift_gate xdut.xcmfb.zero_n xdut.xcmfb.zero_p xdut.xcmfb.xamp_n.boost xdut.xcmfb.xamp_n.boost_common xdut.xcmfb.xamp_n.reference_drain xdut.xcmfb.xamp_n.sense_drain xdut.xcmfb.xamp_n.tail_reference xdut.xcmfb.xamp_n.tail_sense xdut.xcmfb.xamp_n.turn xdut.xcmfb.xamp_p.boost xdut.xcmfb.xamp_p.boost_common xdut.xcmfb.xamp_p.reference_drain xdut.xcmfb.xamp_p.sense_drain xdut.xcmfb.xamp_p.tail_reference xdut.xcmfb.xamp_p.tail_sense xdut.xcmfb.xamp_p.turn xdut.xcmfb.xtrim_n.dn xdut.xcmfb.xtrim_n.dp xdut.xcmfb.xtrim_p.dn xdut.xcmfb.xtrim_p.dp
  let warm_index = warm_index + 1
  let warm_value = v($node)
  alterparam ws$&warm_index = $&warm_value
end
destroy all
reset
.endc
