* eight-slice array
.subckt slice_array VIP VIN VOP VON EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5 ENB6 ENB7 FLP0 FLP1 FLP2 FLP3 FLP4 FLP5 FLP6 FLP7 FLPB0 FLPB1 FLPB2 FLPB3 FLPB4 FLPB5 FLPB6 FLPB7 VBP VCP VCN VDD VSS

* slices
* eight separate instances, so each draws its own mismatch
Xs0 VIP VIN VOP VON EN0 ENB0 FLP0 FLPB0 VBP VCP VCN VDD VSS slice
Xs1 VIP VIN VOP VON EN1 ENB1 FLP1 FLPB1 VBP VCP VCN VDD VSS slice
Xs2 VIP VIN VOP VON EN2 ENB2 FLP2 FLPB2 VBP VCP VCN VDD VSS slice
Xs3 VIP VIN VOP VON EN3 ENB3 FLP3 FLPB3 VBP VCP VCN VDD VSS slice
Xs4 VIP VIN VOP VON EN4 ENB4 FLP4 FLPB4 VBP VCP VCN VDD VSS slice
Xs5 VIP VIN VOP VON EN5 ENB5 FLP5 FLPB5 VBP VCP VCN VDD VSS slice
Xs6 VIP VIN VOP VON EN6 ENB6 FLP6 FLPB6 VBP VCP VCN VDD VSS slice
Xs7 VIP VIN VOP VON EN7 ENB7 FLP7 FLPB7 VBP VCP VCN VDD VSS slice

.ends slice_array
