.include core.spice
.include passfb.spice
.include comparator.spice

.subckt sialdo VIN VSS VDDD VREF VOUT IBIAS EN CAL SSDONE STROBE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CMP VGOOD FAULT PGOOD SLEW

* VDDD BUFFERS
XBEN ENBUF EN VDDD VSS sg13g2_buf_2
XBCAL CALBUF CAL VDDD VSS sg13g2_buf_2
XBSS SSBUF SSDONE VDDD VSS sg13g2_buf_2
XBSTR STRBUF STROBE VDDD VSS sg13g2_buf_2
XBT4 T4BUF TRIM4 VDDD VSS sg13g2_buf_2
XBT3 T3BUF TRIM3 VDDD VSS sg13g2_buf_2
XBT2 T2BUF TRIM2 VDDD VSS sg13g2_buf_2
XBT1 T1BUF TRIM1 VDDD VSS sg13g2_buf_2
XBT0 T0BUF TRIM0 VDDD VSS sg13g2_buf_2

* REGULATOR
XCORE VIN VSS VDDD VREF VFB VOUT GATE IBIAS S1A S1B ENBUF CALBUF SSBUF T4BUF T3BUF T2BUF T1BUF T0BUF VGOOD FAULT PGOOD SLEW core
XPASS VIN VSS GATE VOUT VFB passfb
XCMP VIN VSS VDDD S1A S1B STRBUF CMP comparator

* WIRE LOADS
XCWVFB VFB VSS cparasitic c=20f
XCWCMP CMP VSS cparasitic c=10f
.ends
