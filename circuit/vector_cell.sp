.subckt vector_cell INP INN OUTP OUTN TAILA TAILB VB VSS
* INPUT COUPLING
* The bottom plates face the filter, so their 14 fF load the filter outputs and not the bases.
XCP BP INP cap_cmim w=36u l=36u $ 2 pF, 3 % loss against the bases
XCN BN INN cap_cmim w=36u l=36u
XRBP VB BP VSS rppd w=1u l=18.5u $ 5 kohm, 10 ns with the coupling cap
XRBN VB BN VSS rppd w=1u l=18.5u

* PAIR A, NORMAL
* Each transistor is eight Nx = 1 devices, one for each drawn cell, so that their mismatch draws average.
XQA11 OUTN BP TAILA VSS npn13G2 Nx=1 $ Nx 8 in all holds Gm compression near 12 % at 31 units
XQA12 OUTN BP TAILA VSS npn13G2 Nx=1
XQA13 OUTN BP TAILA VSS npn13G2 Nx=1
XQA14 OUTN BP TAILA VSS npn13G2 Nx=1
XQA15 OUTN BP TAILA VSS npn13G2 Nx=1
XQA16 OUTN BP TAILA VSS npn13G2 Nx=1
XQA17 OUTN BP TAILA VSS npn13G2 Nx=1
XQA18 OUTN BP TAILA VSS npn13G2 Nx=1
XQA21 OUTP BN TAILA VSS npn13G2 Nx=1
XQA22 OUTP BN TAILA VSS npn13G2 Nx=1
XQA23 OUTP BN TAILA VSS npn13G2 Nx=1
XQA24 OUTP BN TAILA VSS npn13G2 Nx=1
XQA25 OUTP BN TAILA VSS npn13G2 Nx=1
XQA26 OUTP BN TAILA VSS npn13G2 Nx=1
XQA27 OUTP BN TAILA VSS npn13G2 Nx=1
XQA28 OUTP BN TAILA VSS npn13G2 Nx=1

* PAIR B, CROSSED
XQB11 OUTP BP TAILB VSS npn13G2 Nx=1
XQB12 OUTP BP TAILB VSS npn13G2 Nx=1
XQB13 OUTP BP TAILB VSS npn13G2 Nx=1
XQB14 OUTP BP TAILB VSS npn13G2 Nx=1
XQB15 OUTP BP TAILB VSS npn13G2 Nx=1
XQB16 OUTP BP TAILB VSS npn13G2 Nx=1
XQB17 OUTP BP TAILB VSS npn13G2 Nx=1
XQB18 OUTP BP TAILB VSS npn13G2 Nx=1
XQB21 OUTN BN TAILB VSS npn13G2 Nx=1
XQB22 OUTN BN TAILB VSS npn13G2 Nx=1
XQB23 OUTN BN TAILB VSS npn13G2 Nx=1
XQB24 OUTN BN TAILB VSS npn13G2 Nx=1
XQB25 OUTN BN TAILB VSS npn13G2 Nx=1
XQB26 OUTN BN TAILB VSS npn13G2 Nx=1
XQB27 OUTN BN TAILB VSS npn13G2 Nx=1
XQB28 OUTN BN TAILB VSS npn13G2 Nx=1
.ends vector_cell
