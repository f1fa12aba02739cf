* Initial state near steady regulation at VOUT 1.3 V
.ic v(vout)=1.3
