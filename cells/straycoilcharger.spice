* STRAYCOILCHARGER top level

.subckt straycoilcharger VBAT VCTL VSS LX VC TON0 TON1 TON2 TON3 NCYC0 NCYC1 NCYC2 NCYC3

* blocks
XREF VCTL VSS IBCMP IBOS READY reference
XCMP VCTL VSS VC IBCMP CMP comparator
XOS VCTL VSS CMP ARM READY TON0 TON1 TON2 TON3 IBOS STOP ON oneshot
XSEQ CMP READY NCYC0 NCYC1 NCYC2 NCYC3 ARM VCTL VSS sequencer
XHB VBAT VSS LX ON STOP READY halfbridge

* estimated wire loads
CWLX LX VSS 300f  $ wide power strap from the switches to the pad
CWVC VC VSS 60f  $ pad to the comparator's series resistor
CWCMP CMP VSS 15f  $ comparator to one-shot and sequencer
CWARM ARM VSS 8f
CWON ON VSS 10f
CWSTOP STOP VSS 10f  $ half-bridge to one-shot
CWRDY READY VSS 18f  $ runs to the one-shot, the sequencer and the half-bridge
CWIBC IBCMP VSS 10f
CWIBO IBOS VSS 10f

.ends straycoilcharger
