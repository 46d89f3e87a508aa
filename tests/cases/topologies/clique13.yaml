# A circuit no in-cell router can join: 13 nets, each pair of them joined by one NMOS
# (gate on one, drain on the other), so in any order of the devices more nets cross the
# middle of the cell than it has Metal2 tracks (11). tests/test_route.py builds
# tests/cases/apc_bad_route.yaml on it: the error names the cell and a net, nothing is written.
ports: {VDD: power, VSS: ground, a0: input}
function: {}
devices:
  M0_1: {type: nmos, role: n, d: a1, g: a0, s: VSS}
  M0_2: {type: nmos, role: n, d: a2, g: a0, s: VSS}
  M0_3: {type: nmos, role: n, d: a3, g: a0, s: VSS}
  M0_4: {type: nmos, role: n, d: a4, g: a0, s: VSS}
  M0_5: {type: nmos, role: n, d: a5, g: a0, s: VSS}
  M0_6: {type: nmos, role: n, d: a6, g: a0, s: VSS}
  M0_7: {type: nmos, role: n, d: a7, g: a0, s: VSS}
  M0_8: {type: nmos, role: n, d: a8, g: a0, s: VSS}
  M0_9: {type: nmos, role: n, d: a9, g: a0, s: VSS}
  M0_10: {type: nmos, role: n, d: a10, g: a0, s: VSS}
  M0_11: {type: nmos, role: n, d: a11, g: a0, s: VSS}
  M0_12: {type: nmos, role: n, d: a12, g: a0, s: VSS}
  M1_2: {type: nmos, role: n, d: a2, g: a1, s: VSS}
  M1_3: {type: nmos, role: n, d: a3, g: a1, s: VSS}
  M1_4: {type: nmos, role: n, d: a4, g: a1, s: VSS}
  M1_5: {type: nmos, role: n, d: a5, g: a1, s: VSS}
  M1_6: {type: nmos, role: n, d: a6, g: a1, s: VSS}
  M1_7: {type: nmos, role: n, d: a7, g: a1, s: VSS}
  M1_8: {type: nmos, role: n, d: a8, g: a1, s: VSS}
  M1_9: {type: nmos, role: n, d: a9, g: a1, s: VSS}
  M1_10: {type: nmos, role: n, d: a10, g: a1, s: VSS}
  M1_11: {type: nmos, role: n, d: a11, g: a1, s: VSS}
  M1_12: {type: nmos, role: n, d: a12, g: a1, s: VSS}
  M2_3: {type: nmos, role: n, d: a3, g: a2, s: VSS}
  M2_4: {type: nmos, role: n, d: a4, g: a2, s: VSS}
  M2_5: {type: nmos, role: n, d: a5, g: a2, s: VSS}
  M2_6: {type: nmos, role: n, d: a6, g: a2, s: VSS}
  M2_7: {type: nmos, role: n, d: a7, g: a2, s: VSS}
  M2_8: {type: nmos, role: n, d: a8, g: a2, s: VSS}
  M2_9: {type: nmos, role: n, d: a9, g: a2, s: VSS}
  M2_10: {type: nmos, role: n, d: a10, g: a2, s: VSS}
  M2_11: {type: nmos, role: n, d: a11, g: a2, s: VSS}
  M2_12: {type: nmos, role: n, d: a12, g: a2, s: VSS}
  M3_4: {type: nmos, role: n, d: a4, g: a3, s: VSS}
  M3_5: {type: nmos, role: n, d: a5, g: a3, s: VSS}
  M3_6: {type: nmos, role: n, d: a6, g: a3, s: VSS}
  M3_7: {type: nmos, role: n, d: a7, g: a3, s: VSS}
  M3_8: {type: nmos, role: n, d: a8, g: a3, s: VSS}
  M3_9: {type: nmos, role: n, d: a9, g: a3, s: VSS}
  M3_10: {type: nmos, role: n, d: a10, g: a3, s: VSS}
  M3_11: {type: nmos, role: n, d: a11, g: a3, s: VSS}
  M3_12: {type: nmos, role: n, d: a12, g: a3, s: VSS}
  M4_5: {type: nmos, role: n, d: a5, g: a4, s: VSS}
  M4_6: {type: nmos, role: n, d: a6, g: a4, s: VSS}
  M4_7: {type: nmos, role: n, d: a7, g: a4, s: VSS}
  M4_8: {type: nmos, role: n, d: a8, g: a4, s: VSS}
  M4_9: {type: nmos, role: n, d: a9, g: a4, s: VSS}
  M4_10: {type: nmos, role: n, d: a10, g: a4, s: VSS}
  M4_11: {type: nmos, role: n, d: a11, g: a4, s: VSS}
  M4_12: {type: nmos, role: n, d: a12, g: a4, s: VSS}
  M5_6: {type: nmos, role: n, d: a6, g: a5, s: VSS}
  M5_7: {type: nmos, role: n, d: a7, g: a5, s: VSS}
  M5_8: {type: nmos, role: n, d: a8, g: a5, s: VSS}
  M5_9: {type: nmos, role: n, d: a9, g: a5, s: VSS}
  M5_10: {type: nmos, role: n, d: a10, g: a5, s: VSS}
  M5_11: {type: nmos, role: n, d: a11, g: a5, s: VSS}
  M5_12: {type: nmos, role: n, d: a12, g: a5, s: VSS}
  M6_7: {type: nmos, role: n, d: a7, g: a6, s: VSS}
  M6_8: {type: nmos, role: n, d: a8, g: a6, s: VSS}
  M6_9: {type: nmos, role: n, d: a9, g: a6, s: VSS}
  M6_10: {type: nmos, role: n, d: a10, g: a6, s: VSS}
  M6_11: {type: nmos, role: n, d: a11, g: a6, s: VSS}
  M6_12: {type: nmos, role: n, d: a12, g: a6, s: VSS}
  M7_8: {type: nmos, role: n, d: a8, g: a7, s: VSS}
  M7_9: {type: nmos, role: n, d: a9, g: a7, s: VSS}
  M7_10: {type: nmos, role: n, d: a10, g: a7, s: VSS}
  M7_11: {type: nmos, role: n, d: a11, g: a7, s: VSS}
  M7_12: {type: nmos, role: n, d: a12, g: a7, s: VSS}
  M8_9: {type: nmos, role: n, d: a9, g: a8, s: VSS}
  M8_10: {type: nmos, role: n, d: a10, g: a8, s: VSS}
  M8_11: {type: nmos, role: n, d: a11, g: a8, s: VSS}
  M8_12: {type: nmos, role: n, d: a12, g: a8, s: VSS}
  M9_10: {type: nmos, role: n, d: a10, g: a9, s: VSS}
  M9_11: {type: nmos, role: n, d: a11, g: a9, s: VSS}
  M9_12: {type: nmos, role: n, d: a12, g: a9, s: VSS}
  M10_11: {type: nmos, role: n, d: a11, g: a10, s: VSS}
  M10_12: {type: nmos, role: n, d: a12, g: a10, s: VSS}
  M11_12: {type: nmos, role: n, d: a12, g: a11, s: VSS}
