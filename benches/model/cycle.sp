pump current of one cycle at zero skew for the model bench
* ----------------------------------------------------------------------------
* cycle.sp  PFD reset pulse and pump current at the lock voltage
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include @DRIVER@
@OPTION@

VDDA vdda 0 {vdd}
VDDL vddl 0 {vdd}

* REF and FB from one source through their own drivers
VCLK clksrc 0 pulse(0 {vdd} 1n 30p 30p 3.3033n 6.6667n)
XDREF vddl 0 clksrc ref driver
XDFB  vddl 0 clksrc fb  driver
VEN   ensrc 0 {vdd}
REN   ensrc en 1k

* code 8
VD3 d3src 0 {vdd}
RD0 0 d0 1k
RD1 0 d1 1k
RD2 0 d2 1k
RD3 d3src d3 1k

XBIAS vdda 0 en icp ivco idiv1 idiv2 idiv3 ic2c ibuf icmp bias
XPFD  vdda 0 en ref fb up upb dn dnb pfd
XCP   vdda 0 en icp up upb dn dnb pup vbp vcp cp
XDAC  vdda 0 vbp d0 d1 d2 d3 pup dac
CWUP  up 0 10f
CWDN  dn 0 10f
CWUPB upb 0 5f
CWDNB dnb 0 5f

* unused bias outputs into the supply through a mirror's resistance
RIVCO  ivco  vdda 30k
RIDIV1 idiv1 vdda 30k
RIDIV2 idiv2 vdda 30k
RIDIV3 idiv3 vdda 30k
RIC2C  ic2c  vdda 30k
RIBUF  ibuf  vdda 30k
RICMP  icmp  vdda 30k

* VCP held at the lock voltage, the filter's C1 being far larger than a cycle's charge
VHOLD hold 0 @VCTRL@
VSNS  vcp hold 0

.save v(ref) v(up) v(dn) i(vsns)
.control
set num_threads=1
@TRAN@
wrdata cycle.dat v(ref) v(up) v(dn) i(vsns)
.endc
.end
