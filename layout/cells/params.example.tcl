set finger_w 1.0               ;# um, finger width of every transistor cell
set finger_lengths {0.15}      ;# um, one nfet and one pfet cell per length
set frame_pfets 2              ;# finger cells the frame's pfet bay holds side by side
set frame_nfets 2              ;# finger cells the frame's nfet bay holds side by side
