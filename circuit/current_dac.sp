.subckt current_dac SIGN MAG0 MAG1 MAG2 MAG3 MAG4 TAILA TAILB DAC_GATE CAS_GATE VDDL VDDA VSS
* LEVEL SHIFTERS
XLSS SIGN sign_h sign_hb VDDL VDDA VSS level_shift
XLS0 MAG0 mag0_h mag0_hb VDDL VDDA VSS level_shift
XLS1 MAG1 mag1_h mag1_hb VDDL VDDA VSS level_shift
XLS2 MAG2 mag2_h mag2_hb VDDL VDDA VSS level_shift
XLS3 MAG3 mag3_h mag3_hb VDDL VDDA VSS level_shift
XLS4 MAG4 mag4_h mag4_hb VDDL VDDA VSS level_shift

* CURRENT SOURCES AND STEERING
XARRAY sign_h sign_hb mag0_h mag0_hb mag1_h mag1_hb mag2_h mag2_hb mag3_h mag3_hb mag4_h mag4_hb
+ TAILA TAILB DAC_GATE CAS_GATE VSS dac_array
.ends current_dac
