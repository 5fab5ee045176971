* ==== nova_core ===================================================================================
* the drawn core of nova-merge: the transconductor (nova_gm), the switching quad (nova_quad) and the
* tank tuning (nova_tune); nova_core is the one listed leaf that is drawn
* ==================================================================================================

* the three sub-blocks, included here
.include nova_gm.spice
.include nova_quad.spice
.include nova_tune.spice

* ta tb, the two cells' tails, stay inside (transconductor drains = switch sources)
* pins: inp (in) RF from Lg, cell A's side; inn (in) RF from Lg, cell B's side; gp (in) cell A's gate bias
*   from nova_bias; gn (in) cell B's gate bias; sp (inout) cell A's source, to its Ls; sn (inout) cell B's
*   source, to its Ls; tp (inout) tank node, to one half of 2L; tn (inout) the other tank node; da1 (out)
*   switch drain of MA1; da2 (out) of MA2; db1 (out) of MB1; db2 (out) of MB2; vtune (in) tuning voltage;
*   b0 (in) band code LSB, CMOS; b1 (in) band code MSB, CMOS; vdd (supply); vss (ground)
.subckt nova_core inp inn gp gn sp sn tp tn da1 da2 db1 db2 vtune b0 b1 vdd vss
Xgm   inp inn gp    gn sp  sn  ta  tb  vss nova_gm
Xquad ta  tb  tp    tn da1 da2 db1 db2 vss nova_quad
Xtune tp  tn  vtune b0 b1  vdd vss         nova_tune
.ends nova_core
