# CACE datasheet of level_shifter, run by teal-shift runs (make datasheet-runs). The driver writes the
# templates of the transition, static and minimum benches from ours in xschem/, and stages signoff's
# extraction as CACE's rcx netlist and a one-thread .spiceinit under build/datasheet before it runs CACE.
# CACE judges nothing here: the specification is signoff's, and every figure goes to the datasheet.

name: level_shifter
description: Level shifter from a VDDL domain of 0.35 V to 1.2 V up to a 1.2 V VDDH domain, amplifier plus latch
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  layout: build/gds
  netlist: build/datasheet/netlist
  templates: cace/templates
  scripts: cace/scripts
  runs: build/datasheet/runs

pins:
  IN:
    description: Logic input from the VDDL domain
    type: signal
    direction: input
    Vmin: 0
    Vmax: VDDL
  OUT:
    description: Level-shifted output, same polarity as IN
    type: signal
    direction: output
    Vmin: 0
    Vmax: VDDH
  VDDL:
    description: Low supply
    type: power
    direction: inout
    Vmin: 0.35
    Vmax: 1.2
  VDDH:
    description: High supply
    type: power
    direction: inout
    Vmin: 1.2
    Vmax: 1.2
  VSS:
    description: Common ground and substrate
    type: ground
    direction: inout

# The process corners at VDDH 1.2 V, each named with its temperature as in reports/predictions.csv.
default_conditions:
  corner:
    display: Process corner
    typical: tt
  temperature:
    display: Temperature
    unit: °C
    typical: 27
  vddl:
    display: VDDL
    unit: V
    typical: 0.4

parameters:
  transition:
    display: Delay and energy at 27 °C
    description: One settling period, then IN rises and falls once at 100 kHz into the rated load
    spec: &transition_spec
      delay_rise: {display: Rising delay, unit: s, maximum: {value: any}}
      delay_fall: {display: Falling delay, unit: s, maximum: {value: any}}
      energy_rise: {display: Energy of the rising edge, unit: J, maximum: {value: any}}
      energy_fall: {display: Energy of the falling edge, unit: J, maximum: {value: any}}
    tool:
      ngspice: &transition_tool
        template: tb_transition.sch
        format: ascii
        suffix: .data
        # The data file is ngspice's own list of measurements, read by the script.
        variables: [null, null, null, null, null, null, null]
        script: measurements.py
        script_variables: [delay_rise, delay_fall, energy_rise, energy_fall]
        spiceinit_path: build/datasheet/.spiceinit
    conditions:
      corner: {enumerate: [tt, ss, ff]}
      temperature: {typical: 27}
      vddl: &vddl_points {enumerate: [0.35, 0.4, 0.6, 0.8, 1.2]}

  transition_cold:
    display: Delay and energy at ss and -40 °C
    description: The transition bench at the cold corner
    spec: *transition_spec
    tool:
      ngspice: *transition_tool
    conditions:
      corner: {enumerate: [ss]}
      temperature: {typical: -40}
      vddl: *vddl_points

  transition_hot:
    display: Delay and energy at ff and 85 °C
    description: The transition bench at the hot corner
    spec: *transition_spec
    tool:
      ngspice: *transition_tool
    conditions:
      corner: {enumerate: [ff]}
      temperature: {typical: 85}
      vddl: *vddl_points

  static:
    display: Static current at 27 °C
    description: IN held low for 20 us, then high for 20 us, the block's own supply current over the last 5 us of each
    spec: &static_spec
      current_low: {display: Static current with IN low, unit: A, maximum: {value: any}}
      current_high: {display: Static current with IN high, unit: A, maximum: {value: any}}
    tool:
      ngspice: &static_tool
        template: tb_static.sch
        format: ascii
        suffix: .data
        variables: [null, null, null, null, null, null, null]
        script: measurements.py
        script_variables: [current_low, current_high]
        spiceinit_path: build/datasheet/.spiceinit
    conditions:
      corner: {enumerate: [tt, ss, ff]}
      temperature: {typical: 27}
      vddl: *vddl_points

  static_cold:
    display: Static current at ss and -40 °C
    description: The static bench at the cold corner
    spec: *static_spec
    tool:
      ngspice: *static_tool
    conditions:
      corner: {enumerate: [ss]}
      temperature: {typical: -40}
      vddl: *vddl_points

  static_hot:
    display: Static current at ff and 85 °C
    description: The static bench at the hot corner
    spec: *static_spec
    tool:
      ngspice: *static_tool
    conditions:
      corner: {enumerate: [ff]}
      temperature: {typical: 85}
      vddl: *vddl_points

  minimum_vddl:
    display: Minimum VDDL at 27 °C
    description: The lowest VDDL at which every half-period at 100 kHz converts, bisected to 5 mV
    spec: &minimum_spec
      vddl_min_mv: {display: Minimum VDDL in mV, maximum: {value: any}}
    tool:
      ngspice: &minimum_tool
        template: tb_minimum.sch
        format: ascii
        suffix: .data
        variables: [null, null, null]
        script: measurements.py
        script_variables: [vddl_min_mv]
        spiceinit_path: build/datasheet/.spiceinit
    conditions:
      corner: {enumerate: [tt, ss, ff]}
      temperature: {typical: 27}

  minimum_vddl_cold:
    display: Minimum VDDL at ss and -40 °C
    description: The minimum bench at the cold corner
    spec: *minimum_spec
    tool:
      ngspice: *minimum_tool
    conditions:
      corner: {enumerate: [ss]}
      temperature: {typical: -40}

  minimum_vddl_hot:
    display: Minimum VDDL at ff and 85 °C
    description: The minimum bench at the hot corner
    spec: *minimum_spec
    tool:
      ngspice: *minimum_tool
    conditions:
      corner: {enumerate: [ff]}
      temperature: {typical: 85}

  inverter_transfer:
    display: Input inverter transfer
    description: INB of the extracted block against IN, swept from 0 to VDDL in VDDL/100 steps
    spec:
      vout: {display: INB, unit: V, maximum: {value: any}}
    tool:
      ngspice:
        template: tb_inverter.sch
        format: ascii
        suffix: .data
        variables: [vin, vout]
        spiceinit_path: build/datasheet/.spiceinit
    conditions:
      corner: {enumerate: [tt, ss, ff]}
      temperature: {typical: 27}
      vddl: *vddl_points
