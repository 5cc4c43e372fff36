// One fit shared by the benches of a signoff run
#pragma once

#include "fit.hpp"

#include <functional>
#include <string>

namespace snelim {

// The first caller with a given set of fit inputs takes the lock, runs the fit and leaves its parameters
// and figures under cache_root/KEY; a later caller waits for the lock and reads them. KEY covers this
// program, the header, the set of subcircuits in the cells, the parent netlists and the corner's settings.
// A fit that throws leaves nothing behind. Either way the parameters end up in params_path. Returns true
// when they were read from the cache.
bool fit_through_cache(const FitSetup& setup, const std::string& cache_root, const std::string& params_path,
                       const std::function<FitResult(const FitSetup&)>& fit);

// The key of a set of fit inputs, as above.
std::string fit_key(const FitSetup& setup);

}
