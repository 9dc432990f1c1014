| nattap_rx.ami: the AMI parameters of nattap's receiver (librx_ami.so). The model starts at the
| CTLE's input (the .ibs holds the pads and the termination): CTLE, the half-rate unrolled DFE with
| the five slicers' measured thresholds (DAC range and step, offsets), decision time, noise.
| Its figures come from params/CORNER.json beside the shared object (transistor benches at that
| corner); see doc/notes/model.md.
(nattap_rx
    (Description "nattap 2 GBd NRZ receiver: CTLE, half-rate one-tap unrolled DFE with the transistors' threshold DAC, offsets, slicer sensitivity and regeneration")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1") (Description "IBIS-AMI version of this file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True) (Description "AMI_Init returns the channel impulse through the CTLE"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True) (Description "AMI_GetWave runs the CTLE and the DFE on the wave"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 320) (Description "UIs before the eye centre is found on the wave (eye_skip_ui + eye_ui)"))
        (Modulation (Usage Info) (Type String) (List "NRZ") (Description "two levels"))
    )
    (Model_Specific
        (corner (Usage In) (Type String) (List "tt" "ss_hot" "ss_cold" "ff_cold") (Default "tt")
            (Description "parameter table params/CORNER.json beside the shared object"))
        (params_file (Usage In) (Type String) (Value "")
            (Description "a parameter table's path, used in place of corner when not empty"))
        (ctle_code (Usage In) (Type Integer) (Range 7 0 7) (Default 7)
            (Description "CTLE peaking code (register ctle_code)"))
        (cae (Usage In) (Type Integer) (Range 0 -128 127) (Default 0) (Description "DAC code of data slicer A, even phase (threshold for a previous 1)"))
        (cbe (Usage In) (Type Integer) (Range 0 -128 127) (Default 0) (Description "DAC code of data slicer B, even phase (threshold for a previous 0)"))
        (cao (Usage In) (Type Integer) (Range 0 -128 127) (Default 0) (Description "DAC code of data slicer A, odd phase"))
        (cbo (Usage In) (Type Integer) (Range 0 -128 127) (Default 0) (Description "DAC code of data slicer B, odd phase"))
        (ce (Usage In) (Type Integer) (Range 0 -128 127) (Default 0) (Description "DAC code of the error slicer (even phase)"))
        (h1_source (Usage In) (Type String) (List "codes" "h1_mv") (Default "codes")
            (Description "codes: the data codes above; h1_mv: each data slicer's trim code plus or minus the logic's conversion of h1_mv with lms_ratio"))
        (h1_mv (Usage In) (Type Float) (Range 0 -400 400) (Default 0)
            (Description "h1 to apply when h1_source is h1_mv, mV at the slicer input"))
        (lms_ratio (Usage In) (Type Float) (Range 0 0 8) (Default 0)
            (Description "the logic's one step ratio (error step over data step); 0: the mean of the tables in params/"))
        (clock_phase_s (Usage In) (Type Float) (Range -1 -1 1e-6) (Default -1)
            (Description "time of a bench ckp rising edge from the start of the wave; -1: the eye centre found on the wave"))
        (clock_delay_s (Usage In) (Type Float) (Range -1 -1 1e-9) (Default -1)
            (Description "ckp rising edge to the even slicers' sampling instant (clock crossing plus the StrongARM's aperture); -1: the table's"))
        (clock_delay_odd_s (Usage In) (Type Float) (Range -1 -1 2e-9) (Default -1)
            (Description "ckp rising edge to the odd slicers' sampling instant (clock crossing plus the StrongARM's aperture); -1: the table's"))
        (eye_skip_ui (Usage In) (Type Integer) (Range 64 0 100000) (Default 64)
            (Description "UIs left out at the start of the wave before the eye search"))
        (eye_ui (Usage In) (Type Integer) (Range 256 16 100000) (Default 256)
            (Description "UIs the eye centre is searched on"))
        (noise_scale (Usage In) (Type Float) (Range 1 0 10) (Default 1)
            (Description "scale of the table's CTLE output noise (0: none)"))
        (seed (Usage In) (Type Integer) (Range 1 1 2147483647) (Default 1)
            (Description "seed of the noise and of the late decisions' coin"))
    )
)
