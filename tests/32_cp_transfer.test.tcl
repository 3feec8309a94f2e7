# Charge pump transfer against phase error (issue 5): the whole block, a slow
# phase ramp over +-0.9 pi at 0.6 V and at both span ends, short corners.
test cp_transfer_short {
    bench cp_transfer short
    spec_pass {transfer}
}
