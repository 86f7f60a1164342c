* Operating-point guess: outputs at vocm, ibias near the bias diode's VGS
* At ff and -40 C the gmin steps of ngspice stall in a state that holds only while gmin
* does: vo1 low, the first-stage tail pulled to vdd by MC1 and MC2, and both outputs near
* vdd. This guess lets the first Newton solve converge where the input is at rest. Only
* port nets of eupnea_drive are named, because the inner nets change names between the
* schematic and the extracted cells, and ngspice drops a nodeset on a missing net with a
* bare warning.
.nodeset v(outp)=0.9 v(outm)=0.9 v(ibias)=0.72
