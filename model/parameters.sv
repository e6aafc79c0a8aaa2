`timescale 1ns / 1ps

package model_parameters;

  // A missing or garbled parameter stops the run, so no block works from a default.
  function automatic real required(input string name);
    string text;
    string rest;
    real value;
    int fields;

    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "model: plusarg +%s= is missing", name);
    fields = $sscanf(text, "%f%s", value, rest);
    if (fields != 1 || value != value || value > 1.0e30 || value < -1.0e30)
      $fatal(1, "model: plusarg +%s=%s is not a number", name, text);
    return value;
  endfunction

  function automatic void check(input bit holds, input string rule);
    if (!holds) $fatal(1, "model: parameters break the rule %s", rule);
  endfunction

endpackage
