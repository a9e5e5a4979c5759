* Output loads: limiter outputs 0.2 pF each, rssi 2 pF || 100 kOhm.
Cloadp outp 0 0.2p
Cloadn outn 0 0.2p
Cloadr rssi 0 2p
Rloadr rssi 0 100k
