`timescale 1ns / 1ps

module photodiode (
    input  real v_sum,
    input  real light,
    output real current,
    output real capacitance,
    output real conductance
);

  import model_parameters::*;

  // junction of benches/photodiode.spice, 8600 um2 and 371 um of edge, capacitance cards at tt
  localparam real AREA_CJ = 7.8544e-5 * 8600.0e-12 * 1.0038;
  localparam real EDGE_CJ = 8.1664e-10 * 371.0e-6 * 1.0038;
  localparam real AREA_MJ = 0.49;
  localparam real EDGE_MJ = 0.20024;
  localparam real BUILT_IN = 0.5348;
  localparam real AREA_CTA = 0.0016157;
  localparam real EDGE_CTP = 0.0008;
  localparam real AREA_TPB = 0.0025003;
  localparam real EDGE_TPHP = 0.001675;
  localparam real CARD_TEMP = 30.0;
  localparam real FC = 0.5;

  localparam real BOLTZMANN_VOLTS = 8.617333e-5;
  localparam real IS_27C = 70.0e-15;

  real temp;
  real offset;
  real vt;
  real saturation;
  real area_cj;
  real edge_cj;
  real area_pb;
  real edge_pb;
  real dark_at_offset;
  bit ready;

  // current into the cathode, Is*(exp(V/Vt) - 1) with V = anode less cathode
  function automatic real dark(input real cathode);
    return saturation * ($exp(-cathode / vt) - 1.0);
  endfunction

  // depletion capacitance, linear past FC*pb in forward bias as in SPICE
  function automatic real junction(input real cj, input real mj, input real pb, input real forward);
    if (forward < FC * pb) return cj * (1.0 - forward / pb) ** (-mj);
    return cj / (1.0 - FC) ** (1.0 + mj) * (1.0 - FC * (1.0 + mj) + mj * forward / pb);
  endfunction

  initial begin
    temp = required("temp");
    offset = required("offset");
    check(temp > -60.0 && temp < 150.0, "-60 < temp < 150 C");

    vt = BOLTZMANN_VOLTS * (temp + 273.15);
    saturation = IS_27C * 2.0 ** ((temp - 27.0) / 8.0);
    area_cj = AREA_CJ * (1.0 + AREA_CTA * (temp - CARD_TEMP));
    edge_cj = EDGE_CJ * (1.0 + EDGE_CTP * (temp - CARD_TEMP));
    area_pb = BUILT_IN - AREA_TPB * (temp - CARD_TEMP);
    edge_pb = BUILT_IN - EDGE_TPHP * (temp - CARD_TEMP);
    dark_at_offset = dark(offset);
    ready = 1;
    update();
  end

  // Only the departure of the dark current from its value at the offset is added, because the leakage
  // block already holds the whole dark current at that point.
  task automatic update();
    if (!ready) return;
    current = -light + dark(v_sum) - dark_at_offset;
    conductance = saturation / vt * $exp(-v_sum / vt);
    capacitance = junction(area_cj, AREA_MJ, area_pb, -v_sum) + junction(edge_cj, EDGE_MJ, edge_pb, -v_sum);
  endtask

  always @(v_sum or light) update();

endmodule
