* junction nets, written by python3 -m measure.junctions
.save v(rfn)
.save v(rfp)
.save v(slow)
.save v(vout)
.save v(xdut.xclamp.gate)
.save v(xdut.xclamp.stack1)
.save v(xdut.xclamp.stack2)
.save v(xdut.xclamp.stack3)
.save v(xdut.xcore.doffn)
.save v(xdut.xcore.doffp)
.save v(xdut.xcore.donn)
.save v(xdut.xcore.donp)
.save v(xdut.xcore.gaten)
.save v(xdut.xcore.gatep)
.save v(xdut.xcore.start)
.save v(xdut.xcore.welln)
.save v(xdut.xcore.wellp)
.save v(xdut.xcore.xbank_charge)
.save v(xdut.xcore.xbank_fast)
.save v(xdut.xcore.xbank_fast0)
.save v(xdut.xcore.xbank_pd1)
.save v(xdut.xcore.xbank_slowb)
.save v(xdut.xcore.xbank_xlegn_la)
.save v(xdut.xcore.xbank_xlegn_na)
.save v(xdut.xcore.xbank_xlegn_nr1)
.save v(xdut.xcore.xbank_xlegn_nr2)
.save v(xdut.xcore.xbank_xlegn_nr3)
.save v(xdut.xcore.xbank_xlegp_la)
.save v(xdut.xcore.xbank_xlegp_na)
.save v(xdut.xcore.xbank_xlegp_nr1)
.save v(xdut.xcore.xbank_xlegp_nr2)
.save v(xdut.xcore.xbank_xlegp_nr3)
.save v(xdut.xcore.xcmpn_a)
.save v(xdut.xcore.xcmpn_a1)
.save v(xdut.xcore.xcmpn_a2)
.save v(xdut.xcore.xcmpn_a3)
.save v(xdut.xcore.xcmpn_ab)
.save v(xdut.xcore.xcmpn_ac)
.save v(xdut.xcore.xcmpn_arm)
.save v(xdut.xcore.xcmpn_armb)
.save v(xdut.xcore.xcmpn_b)
.save v(xdut.xcore.xcmpn_bb)
.save v(xdut.xcore.xcmpn_cl)
.save v(xdut.xcore.xcmpn_d1)
.save v(xdut.xcore.xcmpn_d2)
.save v(xdut.xcore.xcmpn_drv)
.save v(xdut.xcore.xcmpn_g)
.save v(xdut.xcore.xcmpn_g1)
.save v(xdut.xcore.xcmpn_g2)
.save v(xdut.xcore.xcmpn_g3)
.save v(xdut.xcore.xcmpn_g4)
.save v(xdut.xcore.xcmpn_g5)
.save v(xdut.xcore.xcmpn_gx)
.save v(xdut.xcore.xcmpn_la1)
.save v(xdut.xcore.xcmpn_la2)
.save v(xdut.xcore.xcmpn_la3)
.save v(xdut.xcore.xcmpn_la4)
.save v(xdut.xcore.xcmpn_la5)
.save v(xdut.xcore.xcmpn_la6)
.save v(xdut.xcore.xcmpn_lb1)
.save v(xdut.xcore.xcmpn_lb2)
.save v(xdut.xcore.xcmpn_lb3)
.save v(xdut.xcore.xcmpn_lb4)
.save v(xdut.xcore.xcmpn_na)
.save v(xdut.xcore.xcmpn_nr1)
.save v(xdut.xcore.xcmpn_nr2)
.save v(xdut.xcore.xcmpn_nr3)
.save v(xdut.xcore.xcmpn_nr4)
.save v(xdut.xcore.xcmpn_nr5)
.save v(xdut.xcore.xcmpn_nr6)
.save v(xdut.xcore.xcmpn_nr7)
.save v(xdut.xcore.xcmpp_a)
.save v(xdut.xcore.xcmpp_a1)
.save v(xdut.xcore.xcmpp_a2)
.save v(xdut.xcore.xcmpp_a3)
.save v(xdut.xcore.xcmpp_ab)
.save v(xdut.xcore.xcmpp_ac)
.save v(xdut.xcore.xcmpp_arm)
.save v(xdut.xcore.xcmpp_armb)
.save v(xdut.xcore.xcmpp_b)
.save v(xdut.xcore.xcmpp_bb)
.save v(xdut.xcore.xcmpp_cl)
.save v(xdut.xcore.xcmpp_d1)
.save v(xdut.xcore.xcmpp_d2)
.save v(xdut.xcore.xcmpp_drv)
.save v(xdut.xcore.xcmpp_g)
.save v(xdut.xcore.xcmpp_g1)
.save v(xdut.xcore.xcmpp_g2)
.save v(xdut.xcore.xcmpp_g3)
.save v(xdut.xcore.xcmpp_g4)
.save v(xdut.xcore.xcmpp_g5)
.save v(xdut.xcore.xcmpp_gx)
.save v(xdut.xcore.xcmpp_la1)
.save v(xdut.xcore.xcmpp_la2)
.save v(xdut.xcore.xcmpp_la3)
.save v(xdut.xcore.xcmpp_la4)
.save v(xdut.xcore.xcmpp_la5)
.save v(xdut.xcore.xcmpp_la6)
.save v(xdut.xcore.xcmpp_lb1)
.save v(xdut.xcore.xcmpp_lb2)
.save v(xdut.xcore.xcmpp_lb3)
.save v(xdut.xcore.xcmpp_lb4)
.save v(xdut.xcore.xcmpp_na)
.save v(xdut.xcore.xcmpp_nr1)
.save v(xdut.xcore.xcmpp_nr2)
.save v(xdut.xcore.xcmpp_nr3)
.save v(xdut.xcore.xcmpp_nr4)
.save v(xdut.xcore.xcmpp_nr5)
.save v(xdut.xcore.xcmpp_nr6)
.save v(xdut.xcore.xcmpp_nr7)
