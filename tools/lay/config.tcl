# OPCRAB layout configuration shared by the engine and the checkers.
namespace eval lay {
    # cells whose devices are digital: no matching, own section ring in a
    # mixed top cell
    variable digital {pfd shoji}
    variable supplies {vdd vss}
}
