(electrolane_rx

    (Description "Electrolane 2 Gb/s single-ended receiver: two samplers on a forwarded clock, no equaliser")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "IBIS-AMI version of this file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "The impulse response is returned as it came, since there is no equaliser"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "GetWave returns the wave as it came and the sampling clock times"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 0)
            (Description "Nothing adapts"))
        (Rx_Rj (Usage Info) (Type Float) (Value 8e-12)
            (Description "Random jitter of the sampling clock in seconds rms, at least this; the parameter file holds each corner's figure"))
    )

    (Model_Specific
        (param_file (Usage In) (Type String) (Default "electrolane_tt.params")
            (Description "Lane model parameter file of the corner, written by electrolane.modelparams"))
        (deskew_coarse (Usage In) (Type Integer) (Range 0 0 1)
            (Description "Coarse deskew setting"))
        (deskew_fine (Usage In) (Type Integer) (Range 64 0 127)
            (Description "Fine deskew code"))
        (vref0 (Usage In) (Type Integer) (Range 64 0 127)
            (Description "Vref ladder code of sampler 0 (CK)"))
        (vref1 (Usage In) (Type Integer) (Range 64 0 127)
            (Description "Vref ladder code of sampler 1 (CKB)"))
        (decisions (Usage Out) (Type String) (Value "")
            (Description "Decisions of the last GetWave call in time order, one character a clock edge"))
        (samplers (Usage Out) (Type String) (Value "")
            (Description "Sampler (0 on CK, 1 on CKB) of each decision"))
    )
)
