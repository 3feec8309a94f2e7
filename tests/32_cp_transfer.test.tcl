# Charge pump transfer against phase error (issue 5): the whole block, a slow
# phase ramp over +-0.9 pi at 0.6 V and at both span ends, short corners.
simjob cp_transfer_short -cost 100 cp_transfer short
test cp_transfer_short {
    sim cp_transfer_short
    spec_pass {transfer}
}
