#pragma once

#include "middle/part.h"

namespace high {

int top();

}
