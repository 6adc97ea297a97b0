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
.save v(xdut.xcore.welln)
.save v(xdut.xcore.wellp)
.save v(xdut.xcore.xbank.fast)
.save v(xdut.xcore.xbank.fast0)
.save v(xdut.xcore.xbank.pd1)
.save v(xdut.xcore.xbank.slowb)
.save v(xdut.xcore.xbank.xlegn.la)
.save v(xdut.xcore.xbank.xlegn.na)
.save v(xdut.xcore.xbank.xlegn.nr1)
.save v(xdut.xcore.xbank.xlegn.nr2)
.save v(xdut.xcore.xbank.xlegn.nr3)
.save v(xdut.xcore.xbank.xlegp.la)
.save v(xdut.xcore.xbank.xlegp.na)
.save v(xdut.xcore.xbank.xlegp.nr1)
.save v(xdut.xcore.xbank.xlegp.nr2)
.save v(xdut.xcore.xbank.xlegp.nr3)
.save v(xdut.xcore.xcmpn.a)
.save v(xdut.xcore.xcmpn.a1)
.save v(xdut.xcore.xcmpn.a2)
.save v(xdut.xcore.xcmpn.a3)
.save v(xdut.xcore.xcmpn.ab)
.save v(xdut.xcore.xcmpn.ac)
.save v(xdut.xcore.xcmpn.arm)
.save v(xdut.xcore.xcmpn.armb)
.save v(xdut.xcore.xcmpn.b)
.save v(xdut.xcore.xcmpn.bb)
.save v(xdut.xcore.xcmpn.cl)
.save v(xdut.xcore.xcmpn.d1)
.save v(xdut.xcore.xcmpn.d2)
.save v(xdut.xcore.xcmpn.drv)
.save v(xdut.xcore.xcmpn.g)
.save v(xdut.xcore.xcmpn.g1)
.save v(xdut.xcore.xcmpn.g2)
.save v(xdut.xcore.xcmpn.g3)
.save v(xdut.xcore.xcmpn.g4)
.save v(xdut.xcore.xcmpn.g5)
.save v(xdut.xcore.xcmpn.gx)
.save v(xdut.xcore.xcmpn.la1)
.save v(xdut.xcore.xcmpn.la2)
.save v(xdut.xcore.xcmpn.la3)
.save v(xdut.xcore.xcmpn.la4)
.save v(xdut.xcore.xcmpn.la5)
.save v(xdut.xcore.xcmpn.la6)
.save v(xdut.xcore.xcmpn.lb1)
.save v(xdut.xcore.xcmpn.lb2)
.save v(xdut.xcore.xcmpn.lb3)
.save v(xdut.xcore.xcmpn.lb4)
.save v(xdut.xcore.xcmpn.na)
.save v(xdut.xcore.xcmpn.nr1)
.save v(xdut.xcore.xcmpn.nr2)
.save v(xdut.xcore.xcmpn.nr3)
.save v(xdut.xcore.xcmpn.nr4)
.save v(xdut.xcore.xcmpn.nr5)
.save v(xdut.xcore.xcmpn.nr6)
.save v(xdut.xcore.xcmpn.nr7)
.save v(xdut.xcore.xcmpp.a)
.save v(xdut.xcore.xcmpp.a1)
.save v(xdut.xcore.xcmpp.a2)
.save v(xdut.xcore.xcmpp.a3)
.save v(xdut.xcore.xcmpp.ab)
.save v(xdut.xcore.xcmpp.ac)
.save v(xdut.xcore.xcmpp.arm)
.save v(xdut.xcore.xcmpp.armb)
.save v(xdut.xcore.xcmpp.b)
.save v(xdut.xcore.xcmpp.bb)
.save v(xdut.xcore.xcmpp.cl)
.save v(xdut.xcore.xcmpp.d1)
.save v(xdut.xcore.xcmpp.d2)
.save v(xdut.xcore.xcmpp.drv)
.save v(xdut.xcore.xcmpp.g)
.save v(xdut.xcore.xcmpp.g1)
.save v(xdut.xcore.xcmpp.g2)
.save v(xdut.xcore.xcmpp.g3)
.save v(xdut.xcore.xcmpp.g4)
.save v(xdut.xcore.xcmpp.g5)
.save v(xdut.xcore.xcmpp.gx)
.save v(xdut.xcore.xcmpp.la1)
.save v(xdut.xcore.xcmpp.la2)
.save v(xdut.xcore.xcmpp.la3)
.save v(xdut.xcore.xcmpp.la4)
.save v(xdut.xcore.xcmpp.la5)
.save v(xdut.xcore.xcmpp.la6)
.save v(xdut.xcore.xcmpp.lb1)
.save v(xdut.xcore.xcmpp.lb2)
.save v(xdut.xcore.xcmpp.lb3)
.save v(xdut.xcore.xcmpp.lb4)
.save v(xdut.xcore.xcmpp.na)
.save v(xdut.xcore.xcmpp.nr1)
.save v(xdut.xcore.xcmpp.nr2)
.save v(xdut.xcore.xcmpp.nr3)
.save v(xdut.xcore.xcmpp.nr4)
.save v(xdut.xcore.xcmpp.nr5)
.save v(xdut.xcore.xcmpp.nr6)
.save v(xdut.xcore.xcmpp.nr7)
