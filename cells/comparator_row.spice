.include comparator.spice

.subckt comparator_row VIN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 CLK Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9
+ Q10 Q11 Q12 Q13 Q14 Q15 VBN VDDA VDDD VSSA VSS

xcmp1 VIN T1 CLK Q1 VBN VDDA VDDD VSSA VSS comparator
xcmp2 VIN T2 CLK Q2 VBN VDDA VDDD VSSA VSS comparator
xcmp3 VIN T3 CLK Q3 VBN VDDA VDDD VSSA VSS comparator
xcmp4 VIN T4 CLK Q4 VBN VDDA VDDD VSSA VSS comparator
xcmp5 VIN T5 CLK Q5 VBN VDDA VDDD VSSA VSS comparator
xcmp6 VIN T6 CLK Q6 VBN VDDA VDDD VSSA VSS comparator
xcmp7 VIN T7 CLK Q7 VBN VDDA VDDD VSSA VSS comparator
xcmp8 VIN T8 CLK Q8 VBN VDDA VDDD VSSA VSS comparator
xcmp9 VIN T9 CLK Q9 VBN VDDA VDDD VSSA VSS comparator
xcmp10 VIN T10 CLK Q10 VBN VDDA VDDD VSSA VSS comparator
xcmp11 VIN T11 CLK Q11 VBN VDDA VDDD VSSA VSS comparator
xcmp12 VIN T12 CLK Q12 VBN VDDA VDDD VSSA VSS comparator
xcmp13 VIN T13 CLK Q13 VBN VDDA VDDD VSSA VSS comparator
xcmp14 VIN T14 CLK Q14 VBN VDDA VDDD VSSA VSS comparator
xcmp15 VIN T15 CLK Q15 VBN VDDA VDDD VSSA VSS comparator

.ends comparator_row
