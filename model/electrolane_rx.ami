(electrolane_rx

    (Description "Electrolane 2 Gb/s single-ended receiver: two samplers on a forwarded clock, no equaliser, Vref and deskew trained on the first bits of GetWave")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "IBIS-AMI version of this file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "The impulse response is returned as it came, since there is no equaliser"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "GetWave trains on the first bits, then returns the wave less each sampler's trained threshold and the sampling clock times"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 512)
            (Description "Bits that GetWave records for the Vref and deskew training before it decides with the trained codes"))
        (Rx_Rj (Usage Info) (Type Float) (Value 8e-12)
            (Description "Random jitter of the sampling clock in seconds rms, at least this; the parameter file holds each corner's figure"))
    )

    (Model_Specific
        (param_file (Usage In) (Type String) (Default "electrolane_tt.params")
            (Description "Lane model parameter file of the corner (electrolane_tt, _ss or _ff.params); a name without a folder is found beside the model's shared library"))
        (deskew_coarse (Usage In) (Type String) (Default "train")
            (Description "Coarse deskew setting, 0 or 1, or train; given together with deskew_fine"))
        (deskew_fine (Usage In) (Type String) (Default "train")
            (Description "Fine deskew code, 0 to 127, or train"))
        (vref0 (Usage In) (Type String) (Default "train")
            (Description "Vref ladder code of sampler 0 (CK), 0 to 127, or train"))
        (vref1 (Usage In) (Type String) (Default "train")
            (Description "Vref ladder code of sampler 1 (CKB), 0 to 127, or train"))
        (decisions (Usage Out) (Type String) (Value "")
            (Description "Decisions of the last GetWave call in time order, one character a clock edge"))
        (samplers (Usage Out) (Type String) (Value "")
            (Description "Sampler (0 on CK, 1 on CKB) of each decision"))
        (training (Usage Out) (Type String) (Value "")
            (Description "Training result and the codes in use: pending, trained, codes given, or the step that found no window"))
    )
)
