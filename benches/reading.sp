* reading: the RSSI read against the block's nominal line, fast mode, 100 uV to 32 mV rms
.param ofsv=0
.include common/reading_body.inc
.end
