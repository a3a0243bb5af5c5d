* The cells of bench offset32
* sika_sampler, extracted by the project
* sika_sampler
.subckt sika_sampler A B
.ends
* sika_ota, extracted by the project
* sika_ota
.subckt sika_ota A B
.ends
* sika_trimdac
.subckt sika_trimdac A B
.ends
