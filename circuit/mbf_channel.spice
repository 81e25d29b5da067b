.subckt mbf_channel VDD VSS ELEC ELREF IREF FS OUT VCM

* BIAS AND ANALOG GROUND
XBIAS VDD VSS IREF VBN VBP VB4 VBS R mbf_bias
XVCM VDD VSS VNB VCM VPB mbf_vcm

* FEEDBACK NETWORKS
XFNN ELEC INNN OUT VNB RH VSS mbf_feedback
XFNP ELEC INNP OUT VPB RH VSS mbf_feedback
XFPN ELREF INPN VCM VNB RH VSS mbf_feedback
XFPP ELREF INPP VCM VPB RH VSS mbf_feedback

* RESET
XSET VDD VSS FS OUT VNB VPB VBP VBS RS RH mbf_settle

* AMPLIFIER AND SERVO
* CMF and CMT are the two ends of the OTA's common-mode loop, joined here so that a testbench can
* open the loop between them.
XOTA VDD VSS INPN INPP INNN INNP OUT VS VCM VBN VBP VB4 R CM CM mbf_ota
XSERVO VDD VSS OUT VCM VS VBS RS mbf_servo
.ends mbf_channel
