C {devices/iopin.sym} 0 0 0 {name=p1 lab=S}
