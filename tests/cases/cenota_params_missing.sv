// CENOTA model parameters, a case that lacks A3_5
package cenota_params;
  localparam string CORNER = "missing";
  localparam real GM_0 = 1.1200e-08;   // S, per side per volt of differential input, code 0
  localparam real GM_1 = 1.2555e-08;   // S, code 1
  localparam real GM_2 = 1.4074e-08;   // S, code 2
  localparam real GM_3 = 1.5777e-08;   // S, code 3
  localparam real GM_4 = 1.7686e-08;   // S, code 4
  localparam real GM_5 = 1.9827e-08;   // S, code 5
  localparam real GM_6 = 2.2226e-08;   // S, code 6
  localparam real GM_7 = 2.4915e-08;   // S, code 7
  localparam real A3_0 = 2.30;         // 1/V^2, code 0
  localparam real A3_1 = 2.20;         // 1/V^2, code 1
  localparam real A3_2 = 2.10;         // 1/V^2, code 2
  localparam real A3_3 = 2.05;         // 1/V^2, code 3
  localparam real A3_4 = 2.00;         // 1/V^2, code 4
  localparam real A3_6 = 1.90;         // 1/V^2, code 6
  localparam real A3_7 = 1.85;         // 1/V^2, code 7
  localparam real GO = 1.0e-11;        // S, per side per volt of differential output
  localparam real C1 = 6.5703e-12;     // F, differential, node 1
  localparam real C2 = 1.7202e-11;     // F, differential, node 2
  localparam real C3 = 2.1263e-11;     // F, differential, node 3
  localparam real C4 = 1.7202e-11;     // F, differential, node 4
  localparam real C5 = 6.5703e-12;     // F, differential, node 5
endpackage
