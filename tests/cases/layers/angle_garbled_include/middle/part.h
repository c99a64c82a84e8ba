#pragma once

#include "low/base.h"

namespace middle {

int part();

}
