* chop held low: inputs and o1 straight
Vchop chop_src 0 0
Rchop chop_src chop 100
