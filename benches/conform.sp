* conform: RSSI log conformance, fast mode, 100 uV to 32 mV rms in 2.5 dB steps
.param ofsv=0
.include common/conform_body.inc
.end
