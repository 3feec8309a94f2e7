* opcrab -- whole block: PFD, two Shoji chains per side, charge pump, bias.
* Contains only the top subckt; benches/LVS .include the sibling cells
* (@NET:pfd@ @NET:shoji@ @NET:cp@ @NET:bias@).
* NOTE: needs cells/bias pin polarities of cells/cp/NEEDS.md (iqp_up and
* ism_dn sourced by the bias); until then benches use a bench-only bias.
.subckt opcrab vdd vss ref div cpout bias
xpfd  vdd vss ref div up_p dn_p pfd
xshu  vdd vss up_p up upb shoji
xshd  vdd vss dn_p dn dnb shoji
xcp   vdd vss up upb dn dnb cpout iqp_up iqp_dn ism_up ism_dn isrc_up isrc_dn cp
xbias vdd vss bias iqp_up iqp_dn ism_up ism_dn isrc_up isrc_dn bias
.ends opcrab
