# OPCRAB layout configuration shared by the engine and the checkers.
namespace eval lay {
    # cells whose devices are digital: no matching, own section ring in a
    # mixed top cell
    variable digital {pfd shoji cp_logic}
    variable supplies {vdd vss}
}
# widest single-finger unit (um): a wider device finger is drawn as several
# parallel fingers of equal width (netgen merges parallel devices, so LVS
# compares the summed W; the layout flow's finger check expects the folded
# count).  Keeps lines short enough to pack.
namespace eval lay { variable wfold 12.0 }
