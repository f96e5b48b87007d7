* ----------------------------------------------------------------------------
* antrate_afe.spice : analog top of the modulator
* ----------------------------------------------------------------------------
.subckt antrate_afe INP INN VCM VREFP VREFN CLK1 CLK2 CAL DITH V1 V2 VDDA VSSA

* bias
xbias IB1 IB2 VCMI VDDA VSSA antrate_bias

* clocks, stage 1 at fs1 and stage 2 at fs2
xclk1 CLK1 P11 P11B P21 P21B P11E P11EB P21E P21EB VDDA VSSA antrate_clkgen
xclk2 CLK2 P12 P12B P22 P22B P12E P12EB P22E P22EB VDDA VSSA antrate_clkgen

* stage 1
xota1 SUM1P SUM1N X1P X1N CMC1 CMREF1 IB1 VDDA VSSA antrate_ota1
xint1 INP INN VREFP VREFN VCM VCMI CAL SUM1P SUM1N X1P X1N CMC1 CMREF1 V1 D1B
+ P11 P11B P21 P21B P11E P11EB P21E P21EB VDDA VSSA antrate_int1
* The dither pair follows DITH between the references while CAL is high and
* sits on VCM with both inputs otherwise, which adds no offset.
xdith DITH CAL VREFP VREFN VCM DITHP DITHN VDDA VSSA antrate_dither
xcmp1 X1P X1N DITHP DITHN P11 V1 D1B VDDA VSSA antrate_cmp

* hold, tracking while P1 of stage 1 and P2 of stage 2 are both high
xhold X1P X1N HP HN P11 P11B P22 P22B VDDA VSSA antrate_hold

* stage 2
xota2 SUM2P SUM2N X2P X2N CMC2 CMREF2 IB2 VDDA VSSA antrate_ota2
xint2 HP HN VREFP VREFN VCM VCMI SUM2P SUM2N X2P X2N CMC2 CMREF2 V2 D2B
+ P12 P12B P22 P22B P12E P12EB P22E P22EB VDDA VSSA antrate_int2
xcmp2 X2P X2N VCM VCM P12 V2 D2B VDDA VSSA antrate_cmp

.ends antrate_afe
