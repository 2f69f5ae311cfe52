* power-up nodesets of the psrr and noise decks, filled in order from the node list in their
* control sections
.param ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14=0
+ ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0 ns26=0 ns27=0
+ ns28=0 ns29=0 ns30=0 ns31=0 ns32=0 ns33=0 ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0 ns40=0
+ ns41=0 ns42=0
.nodeset v(vref)={ns1} v(xdut.va)={ns2} v(xdut.vs)={ns3} v(xdut.out1)={ns4} v(xdut.ibias)={ns5}
.nodeset v(xdut.biasp)={ns6} v(xdut.biasn)={ns7}
.nodeset v(xdut.xamp.tail)={ns8} v(xdut.xamp.f1)={ns9} v(xdut.xamp.f2)={ns10} v(xdut.xamp.d1)={ns11}
.nodeset v(xdut.xamp.n1)={ns12} v(xdut.xamp.n2)={ns13} v(xdut.xamp.p1)={ns14} v(xdut.xamp.p2)={ns15}
.nodeset v(xdut.xamp.vbn)={ns16} v(xdut.xamp.vbnc)={ns17} v(xdut.xamp.vbpc)={ns18}
.nodeset v(xdut.xbias.pcas)={ns19} v(xdut.xbias.ncas)={ns20} v(xdut.xbias.np1)={ns21}
.nodeset v(xdut.xbias.np2)={ns22} v(xdut.xbias.nx1)={ns23} v(xdut.xbias.nx2)={ns24}
.nodeset v(xdut.xbias.ndeg)={ns25} v(xdut.xbias.nxo)={ns26}
.nodeset v(xdut.hi0)={ns27} v(xdut.hi1)={ns28} v(xdut.hi2)={ns29} v(xdut.hi3)={ns30}
.nodeset v(xdut.hi4)={ns31} v(xdut.hi5)={ns32} v(xdut.hi6)={ns33} v(xdut.hi7)={ns34}
.nodeset v(xdut.lo0)={ns35} v(xdut.lo1)={ns36} v(xdut.lo2)={ns37} v(xdut.lo3)={ns38}
.nodeset v(xdut.lo4)={ns39} v(xdut.lo5)={ns40} v(xdut.lo6)={ns41} v(xdut.lo7)={ns42}
