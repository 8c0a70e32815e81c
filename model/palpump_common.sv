// Plusarg parameters shared by the blocks of the palpump model.
package palpump_model_params;

  // A name without an index sets every block of the kind, and PREFIXk_NAME overrides block k.
  function automatic real model_param(input string prefix, input int index, input string name,
                                      input real fallback);
    real value;
    model_param = fallback;
    if ($value$plusargs({prefix, "_", name, "=%f"}, value))
      model_param = value;
    if (index > 0 && $value$plusargs($sformatf("%s%0d_%s=%%f", prefix, index, name), value))
      model_param = value;
  endfunction

endpackage
