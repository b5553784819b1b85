C {devices/iopin.sym} 0 0 0 0 {lab=S}
