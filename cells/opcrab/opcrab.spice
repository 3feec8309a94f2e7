* opcrab -- whole block: PFD, two Shoji chains, charge pump, bias.
* Contains only the top subckt; benches/LVS .include the sibling cells
* (@NET:pfd@ @NET:shoji@ @NET:cp@ @NET:bias@).
* Bias -> pump mapping (cells/cp/NEEDS.md): iqp_dn (sink) -> ibp,
* iqp_up (source) -> ibn, isrc_up (source) -> ian, ism_up (sink) -> iap;
* ism_dn and isrc_dn are not used by the pump (nets nc_ism_dn, nc_isrc_dn).
.subckt opcrab vdd vss ref div cpout bias
xpfd  vdd vss ref div up_p dn_p pfd
xshu  vdd vss up_p up upb shoji
xshd  vdd vss dn_p dn dnb shoji
xcp   vdd vss up upb dn dnb cpout ibp ibn ian iap cp
xbias vdd vss bias ibn ibp iap ian bias
.ends opcrab
