* ==============================================================================
* vco_buffer.spice    Differential common-source carrier buffer
* ==============================================================================
* Junctions are the drawn ones. Every source and drain stripe of the layout
* is 0.29 um wide with one contact column, so each stripe has area 0.29 Wf and
* perimeter 2 (Wf + 0.29), with Wf the finger width, and the outer stripes
* are sources. Wiring capacitance comes from the extraction of the layout.

.subckt vco_buffer TANKP TANKN OUTP OUTN ON VDD VDDD VSS

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* The gates sit on the tank at VDD with no tail source. 16 um draws 0.23 mA
* at rest and about 0.5 mA at a 2 V p-p tank swing, because the current
* rises with the square of the swing.

xinp    OUTN TANKP TAIL VSS  sky130_fd_pr__nfet_01v8  w=16 l=0.15 nf=4
+       ad=2.32 as=3.48 pd=17.16 ps=25.74
xinn    OUTP TANKN TAIL VSS  sky130_fd_pr__nfet_01v8  w=16 l=0.15 nf=4
+       ad=2.32 as=3.48 pd=17.16 ps=25.74

* ------------------------------------------------------------------------------
* Enable switch
* ------------------------------------------------------------------------------
* Gated by ON at VDDD, so its 4 um adds little degeneration when on and
* leaks only picoamps in power-down.

xen     TAIL ON VSS VSS      sky130_fd_pr__nfet_01v8  w=4 l=0.15 nf=1
+       ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* 1.35 kohm each holds the outputs near 0.65 V at rest and gives a 1.3 V p-p
* differential output into 20 fF at 2.44 GHz.

xloadp  VDD OUTP VSS  sky130_fd_pr__res_high_po  w=1 l=3
xloadn  VDD OUTN VSS  sky130_fd_pr__res_high_po  w=1 l=3

.ends vco_buffer
