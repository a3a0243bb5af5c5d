.subckt sika_bootswitch VIN VOUT EN VDD VSS
XMAIN VOUT gate VIN VSS sg13_lv_nmos w=10u l=0.13u
.ends sika_bootswitch
