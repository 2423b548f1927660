* ----------------------------------------------------------------------------
* pll.spice  PetiteSpurSynth analog top level
* ----------------------------------------------------------------------------
* The leaf cells come from their own files (signoff supplies them), so this
* level only connects them and carries the block-to-block wire loads.

.subckt pll VDD VSS REF EN_BIAS EN_VCO EN_DIV EN_PFD EN_CP EN_CMP EN_BUF
+ B0 B1 B2 D0 D1 D2 D3 CLK75 ARB INWIN REFOK WHI WLO OUTP OUTN
+ FB VCTRL

* bias
xbias   VDD VSS EN_BIAS I_CP I_VCO I_DIV1 I_DIV2 I_DIV3 I_C2C I_BUF I_CMP bias

* reference input
* The PFD must see REF and FB with the same edge, because its zero moves with
* the edge shape. REFI therefore leaves a stage equal to FB's driver, whatever
* drives the REF port.
xrefin  VDD VSS REF REFI refin

* phase detector and pump
xpfd    VDD VSS EN_PFD REFI FB UP UPB DN DNB pfd
xcp     VDD VSS EN_CP I_CP UP UPB DN DNB PUP VBP VCP cp
xdac    VDD VSS VBP D0 D1 D2 D3 PUP dac
xlpf    VSS VCP VCTRL lpf

* oscillator and output
xvco    VDD VSS EN_VCO I_VCO VCTRL B0 B1 B2 TP TN CT vco
xcoil   TP TN CT VSS coil
xbuf    VDD VSS EN_BUF I_BUF TP TN OUTP OUTN outbuf

* feedback divider
xdiv1   VDD VSS I_DIV1 TP TN D1P D1N cml_div2 k=2
xdiv2   VDD VSS I_DIV2 D1P D1N D2P D2N cml_div2_dc k=1
xdiv3   VDD VSS I_DIV3 D2P D2N D3P D3N cml_div2_dc k=0.5
xc2c    VDD VSS I_C2C D3P D3N C2C cml2cmos
xdiv4   VDD VSS EN_DIV C2C FB tspc_div4

* trim sense and lock detection
xrefdiv VDD VSS REFI CLK75 refdiv
xsarb   VDD VSS CLK75 UP DN ARB sarb
xlock   VDD VSS REFI FB UP DN INWIN REFOK lockwin
xwcomp  VDD VSS EN_CMP I_CMP VCTRL WHI WLO wcomp

* block-to-block wires
CWup    UP    VSS 10f ; wire
CWdn    DN    VSS 10f ; wire
CWupb   UPB   VSS 5f  ; wire
CWdnb   DNB   VSS 5f  ; wire
CWtp    TP    VSS 40f ; wire, 20 fF to the divider and 20 fF to the buffer
CWtn    TN    VSS 40f ; wire, 20 fF to the divider and 20 fF to the buffer
CWoutp  OUTP  VSS 50f ; wire to the ADC load
CWoutn  OUTN  VSS 50f ; wire to the ADC load
CWd1p   D1P   VSS 5f  ; wire
CWd1n   D1N   VSS 5f  ; wire
CWd2p   D2P   VSS 5f  ; wire
CWd2n   D2N   VSS 5f  ; wire
CWd3p   D3P   VSS 5f  ; wire
CWd3n   D3N   VSS 5f  ; wire
CWc2c   C2C   VSS 5f  ; wire
CWfb    FB    VSS 10f ; wire
CWref   REF   VSS 10f ; wire from the port
CWrefi  REFI  VSS 10f ; wire, as FB's
CWclk   CLK75 VSS 5f  ; wire
CWvcp   VCP   VSS 5f  ; wire
CWvctrl VCTRL VSS 5f  ; wire
CWpup   PUP   VSS 5f  ; wire
CWvbp   VBP   VSS 5f  ; wire

.ends pll
