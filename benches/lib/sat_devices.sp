* devices of fe_ota and bias whose drain voltage is set by other devices; diode-connected
* devices are saturated by construction, and the start-up devices switch
set sat_devices = ( m.xfe.xota.xmp0.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmp1.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmp2.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmp5.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmp6.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmp7.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmp8.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmpc0.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmpc5.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmpc1.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmpc2.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmpc3.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmpc4.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmpb1.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmn9.msky130_fd_pr__nfet_01v8 m.xfe.xota.xmn10.msky130_fd_pr__nfet_01v8 m.xfe.xota.xmn9f.msky130_fd_pr__nfet_01v8 m.xfe.xota.xmn10f.msky130_fd_pr__nfet_01v8 m.xfe.xota.xmpf.msky130_fd_pr__pfet_01v8_lvt m.xfe.xota.xmn11.msky130_fd_pr__nfet_01v8 m.xfe.xota.xmn12.msky130_fd_pr__nfet_01v8 m.xfe.xota.xmnb2.msky130_fd_pr__nfet_01v8 m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt m.xbias.xmpv.msky130_fd_pr__pfet_01v8_lvt m.xbias.xmpr2.msky130_fd_pr__pfet_01v8_lvt m.xbias.xmn2.msky130_fd_pr__nfet_01v8 m.xbias.xmno1.msky130_fd_pr__nfet_01v8 m.xbias.xmno2.msky130_fd_pr__nfet_01v8 m.xbias.xmno3.msky130_fd_pr__nfet_01v8 m.xbias.xmnr1.msky130_fd_pr__nfet_01v8 )
