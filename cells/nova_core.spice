* ==== nova_core ===================================================================================
* the drawn core of nova-merge: the transconductor (nova_gm), the switching quad (nova_quad) and the
* tank tuning (nova_tune); nova_core is the one listed leaf that is drawn
* ==================================================================================================

* the three sub-blocks, included here
.include nova_gm.spice
.include nova_quad.spice
.include nova_tune.spice

* inp inn gp gn sp sn: transconductor; tp tn: tank; da1 da2 db1 db2: switch drains; vtune b0 b1: tuning
.subckt nova_core inp inn gp gn sp sn tp tn da1 da2 db1 db2 vtune b0 b1 vdd vss
Xgm   inp inn gp    gn sp  sn  ta  tb  vss nova_gm
Xquad ta  tb  tp    tn da1 da2 db1 db2 vss nova_quad
Xtune tp  tn  vtune b0 b1  vdd vss         nova_tune
.ends nova_core
