* ----------------------------------------------------------------------------
* antrate_core.spice : drawn stage-1 core, ota1 joined to int1
* ----------------------------------------------------------------------------
.subckt antrate_core INP INN VREFP VREFN VCM VCMI CAL X1P X1N CMREF1 D1 D1B
+ P1 P1B P2 P2B P1E P1EB P2E P2EB IBIAS VDDA VSSA

xota1 SUM1P SUM1N X1P X1N CMC1 CMREF1 IBIAS VDDA VSSA antrate_ota1
xint1 INP INN VREFP VREFN VCM VCMI CAL SUM1P SUM1N X1P X1N CMC1 CMREF1 D1 D1B
+ P1 P1B P2 P2B P1E P1EB P2E P2EB VDDA VSSA antrate_int1

.ends antrate_core
