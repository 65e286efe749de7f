* Whole chain with VRECT held
VHOLD VRECT 0 {pvr}
.save vhold#branch
.include model/benches/chain_point.sp
