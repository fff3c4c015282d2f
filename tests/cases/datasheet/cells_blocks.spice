* The cells of bench bias
* bias_mirror
.subckt bias_mirror IREF VB1 VCC VSS
.ends bias_mirror
* trim_dac
.subckt trim_dac IDAC NBIAS VSS
.ends trim_dac
