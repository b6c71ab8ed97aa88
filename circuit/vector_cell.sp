.subckt vector_cell INP INN OUTP OUTN TAILA TAILB VB VSS
* INPUT COUPLING
* The bottom plates face the filter, so their 14 fF load the filter outputs and not the bases.
XCP BP INP cap_cmim w=36u l=36u $ 2 pF, 3 % loss against the bases
XCN BN INN cap_cmim w=36u l=36u
XRBP VB BP VSS rppd w=1u l=18.5u $ 5 kohm, 10 ns with the coupling cap
XRBN VB BN VSS rppd w=1u l=18.5u

* PAIR A, NORMAL
* Each transistor is four Nx = 2 devices, so that their mismatch draws average.
XQA11 OUTN BP TAILA VSS npn13G2 Nx=2 $ Nx 8 in all holds Gm compression near 12 % at 31 units
XQA12 OUTN BP TAILA VSS npn13G2 Nx=2
XQA13 OUTN BP TAILA VSS npn13G2 Nx=2
XQA14 OUTN BP TAILA VSS npn13G2 Nx=2
XQA21 OUTP BN TAILA VSS npn13G2 Nx=2
XQA22 OUTP BN TAILA VSS npn13G2 Nx=2
XQA23 OUTP BN TAILA VSS npn13G2 Nx=2
XQA24 OUTP BN TAILA VSS npn13G2 Nx=2

* PAIR B, CROSSED
XQB11 OUTP BP TAILB VSS npn13G2 Nx=2
XQB12 OUTP BP TAILB VSS npn13G2 Nx=2
XQB13 OUTP BP TAILB VSS npn13G2 Nx=2
XQB14 OUTP BP TAILB VSS npn13G2 Nx=2
XQB21 OUTN BN TAILB VSS npn13G2 Nx=2
XQB22 OUTN BN TAILB VSS npn13G2 Nx=2
XQB23 OUTN BN TAILB VSS npn13G2 Nx=2
XQB24 OUTN BN TAILB VSS npn13G2 Nx=2

* WIRE LOADS
* Inside the cell only, until it is drawn and extracted. The routes are in route_loads.
XWINP INP VSS cparasitic c=14f $ bottom plate
XWINN INN VSS cparasitic c=14f
XWBP BP VSS cparasitic c=5f
XWBN BN VSS cparasitic c=5f
.ends vector_cell
